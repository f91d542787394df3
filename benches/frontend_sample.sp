Sampling front end track and hold testbench

* ==============================================================================
* frontend_sample.sp    Sampled error, droop and power of the front end
* ==============================================================================

* The held top plates float in DC, and the operating point does not converge
* without a path.  10 Gohm on every node leaks under 0.1 pA per mV.
.option method=gear reltol=1e-4 rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdds    vdds  0     {vdd}
vdda    vdda  0     {vdd}
vddd    vddd  0     {vdd}
vrefs   vref  0     {vref}

* ------------------------------------------------------------------------------
* Differential source
* ------------------------------------------------------------------------------
* Samples of 0 V and +0.9 V at 0.60 V common mode, 0 V at 0.45 V, and -0.9 V
* at 0.60 V, so the last sample starts from top plates at 0.45 V as in the
* converter.  At 215 ns the input moves to full scale while the top plates
* hold 0.45 V, to check the off switch at that level.
vinp    srcp  0     pwl(0 0.6  100.4n 0.6  100.5n 1.05 200.4n 1.05 200.5n 0.45
+                       215n 0.45 215.1n 1.1 300.4n 1.1 300.5n 0.15)
vinn    srcn  0     pwl(0 0.6  100.4n 0.6  100.5n 0.15 200.4n 0.15 200.5n 0.45
+                       215n 0.45 215.1n 0.1 300.4n 0.1 300.5n 1.05)
rsp     srcp  inp   50
rsn     srcn  inn   50

* ------------------------------------------------------------------------------
* Sample clock from a kit cell
* ------------------------------------------------------------------------------
vsmp    smpin 0     pulse(0 {vdd} 0.5n 0.1n 0.1n 7.4n 100n)
xbsmp   smp   smpin vddd  0     sg13g2_buf_1

* ------------------------------------------------------------------------------
* Front end in its reset state
* ------------------------------------------------------------------------------
xswp    inp   topp  smp   vdds  0     bootstrap_switch
xswn    inn   topn  smp   vdds  0     bootstrap_switch
xcdacp  topp  vddd  vddd  vddd  vddd  vddd  vddd  vddd
+             0     0     0     0     0     0     0     0     vref  vdda  0  cdac
xcdacn  topn  vddd  vddd  vddd  vddd  vddd  vddd  vddd
+             0     0     0     0     0     0     0     vddd  vref  vdda  0  cdac
xsa     topp  topn  0     outp  outn  vdda  0     strongarm
.save v(vdds) v(smp) v(topp) v(topn) v(srcp) v(srcn) i(vdds)

.control
set num_threads=1
tran 10p 400n
let half = v(vdds)[0]/2
let vdiff = v(topp) - v(topn)
let vsource = v(srcp) - v(srcn)

* track end of each period
let ends = vector(4)
let k = 0
repeat 4
  let edge = 0
  let crossing = k + 1
  meas tran edge when v(smp)=$&half fall=$&crossing
  let ends[k] = edge
  let k = k + 1
end

* sampled error 1 ns into hold, and tracking error just before it
let errors = vector(4)
let tracking = vector(4)
let k = 0
repeat 4
  let at = ends[k] + 1n
  let before = ends[k] - 0.2n
  let held = 0
  let ideal = 1
  let tracked = 0
  meas tran held find vdiff at=$&at
  meas tran ideal find vsource at=$&at
  meas tran tracked find vdiff at=$&before
  let errors[k] = held - ideal
  let tracking[k] = tracked - ideal
  let k = k + 1
end
let error_0_mv = 1e3*errors[0]
let error_p_mv = 1e3*errors[1]
let error_n_mv = 1e3*errors[3]
let tracking_p_mv = 1e3*tracking[1]
let tracking_n_mv = 1e3*tracking[3]
let gain_error_pct = 100*((errors[1] - errors[3])/1.8)
let odd_error_mv = 1e3*(errors[1] + errors[3])/2

* droop over 89 ns of hold
let droops = vector(4)
let k = 0
repeat 4
  let start = ends[k] + 0.5n
  let stop = start + 89n
  let first = 0
  let last = 1
  meas tran first find vdiff at=$&start
  meas tran last find vdiff at=$&stop
  let droops[k] = last - first
  let k = k + 1
end
let droop_0_uv = 1e6*droops[0]
let droop_p_uv = 1e6*droops[1]
let droop_n_uv = 1e6*droops[3]

* droop at 0.45 V with the input at full scale, scaled to 90 ns
let first = 0
let last = 1
meas tran first find vdiff at=220n
meas tran last find vdiff at=299n
let droop_045_uv = 1e6*(last - first)*90/79
let top_045 = 0
meas tran top_045 find v(topp) at=220n

* switch power over the +0.9 V period
let window = (time ge 100n) and (time lt 200n)
let last = length(time) - 1
let step = time[1,last] - time[0,last-1]
let current = (i(vdds)[1,last] + i(vdds)[0,last-1])/2
let inside = window[1,last]
let power_uw = -1e6*v(vdds)[0]*mean(current*step*inside)*length(step)/100n

echo "error_0_mv = $&error_0_mv"
echo "error_p_mv = $&error_p_mv"
echo "error_n_mv = $&error_n_mv"
echo "tracking_p_mv = $&tracking_p_mv"
echo "tracking_n_mv = $&tracking_n_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "odd_error_mv = $&odd_error_mv"
echo "droop_0_uv = $&droop_0_uv"
echo "droop_p_uv = $&droop_p_uv"
echo "droop_n_uv = $&droop_n_uv"
echo "droop_045_uv = $&droop_045_uv"
echo "top_045_v = $&top_045"
echo "switch_power_uw = $&power_uw"
.endc
.end
