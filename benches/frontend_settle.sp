Sampling front end settling after the DAC reset
* ==============================================================================
* frontend_settle.sp    Top-plate settling in the 7.5 ns sampling window
* ==============================================================================

* The held top plates float in DC, and the operating point does not converge
* without a path. 10 Gohm on every node leaks under 0.1 pA per mV.
.option method=gear reltol=1e-4 rshunt=1e10

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
vdda    vdda  0     {vdd}
vddd    vddd  0     {vdd}
vrefs   vref  0     {vref}

* Full-scale differential levels at 0.60 V common mode, 50 ohm per side.
* Each level is reached 10 ns before its conversion.
*   conversion   0     1     2     3
*   input (V)   -1.0  +1.0  -1.0  -1.0
vinp    srcp  0     pwl(0 0.1  89n 0.1  90n 1.1  189n 1.1  190n 0.1)
vinn    srcn  0     pwl(0 1.1  89n 1.1  90n 0.1  189n 0.1  190n 1.1)
rsp     srcp  inp   50
rsn     srcn  inn   50

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* 100 ns conversions with 100 ps edges. Sampling runs from cycle 0 to the
* middle of cycle 1, and the array returns to its reset state (a halves high,
* b halves low, residue unit low on P and high on N) at the start of cycle 0.
* The P residue unit rises at the share in cycle 2. A full-scale input gives
* code 0 or 255, so every bit of one side moves together. They are switched
* at the first comparison here, since only the state at the reset matters.
vsmp    smp_l 0     pulse(0 {vdd} 0 100p 100p 7.4n 100n)

* code 0, 255, 0, 0
vpa     pa    0     pwl(0 {vdd} 117.45n {vdd} 117.55n 0    199.95n 0    200.05n {vdd})
vpb     pb    0     pwl(0 0     17.45n  0     17.55n  {vdd} 99.95n  {vdd} 100.05n 0
+                       217.45n 0     217.55n {vdd} 299.95n {vdd} 300.05n 0
+                       317.45n 0     317.55n {vdd})
vna     na    0     pwl(0 {vdd} 17.45n  {vdd} 17.55n  0     99.95n  0     100.05n {vdd}
+                       217.45n {vdd} 217.55n 0     299.95n 0     300.05n {vdd}
+                       317.45n {vdd} 317.55n 0)
vnb     nb    0     pwl(0 0     117.45n 0     117.55n {vdd} 199.95n {vdd} 200.05n 0)
vpr     pr    0     pwl(0 0     9.95n   0     10.05n  {vdd} 99.95n  {vdd} 100.05n 0
+                       109.95n 0     110.05n {vdd} 152.45n {vdd} 152.55n 0
+                       199.95n 0     200.05n 0     209.95n 0     210.05n {vdd}
+                       299.95n {vdd} 300.05n 0     309.95n 0     310.05n {vdd})
vnr     nr    0     pwl(0 {vdd} 52.45n  {vdd} 52.55n  0     99.95n  0     100.05n {vdd}
+                       252.45n {vdd} 252.55n 0     299.95n 0     300.05n {vdd}
+                       352.45n {vdd} 352.55n 0)
xbsmp   smp   smp_l vddd  0     sg13g2_buf_1

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xswp    inp   topp  smp   vdda  0     bootstrap_switch
xswn    inn   topn  smp   vdda  0     bootstrap_switch
xcdacp  topp  pa    pa    pa    pa    pa    pa    pa
+             pb    pb    pb    pb    pb    pb    pb    pr    vref  vddd  0  cdac
xcdacn  topn  na    na    na    na    na    na    na
+             nb    nb    nb    nb    nb    nb    nb    nr    vref  vddd  0  cdac
xsa     topp  topn  0     outp  outn  vdda  0     strongarm
.save v(vdda) v(smp_l) v(topp) v(topn) v(srcp) v(srcn) v(inp) v(inn) v(xswp.gate) v(xswn.gate)

.control
set num_threads=1
tran 10p 400n 0 50p
let vdiff = v(topp) - v(topn)
let vsource = v(srcp) - v(srcn)
let lsb = 2/256

* Error at the end of each window, when smp_l falls and the switch still
* conducts. Conversion 0 starts from the operating point and is not judged.
let errors = vector(3)
let k = 0
repeat 3
  let at = (k + 1)*100n + 7.5n
  let held = 0
  let ideal = 1
  meas tran held find vdiff at=$&at
  meas tran ideal find vsource at=$&at
  let errors[k] = (held - ideal)/lsb
  let k = k + 1
end
let settle_rise_lsb = errors[0]
let settle_fall_lsb = errors[1]
let settle_hold_lsb = errors[2]
let frontend_settle_lsb = vecmax(abs(errors))

echo "settle_rise_lsb = $&settle_rise_lsb"
echo "settle_fall_lsb = $&settle_fall_lsb"
echo "settle_hold_lsb = $&settle_hold_lsb"
echo "frontend_settle_lsb = $&frontend_settle_lsb"

* Largest voltage across the boosted switch oxides, to source or to drain
let stress_p = max(v(xswp.gate) - v(inp), v(xswp.gate) - v(topp))
let stress_n = max(v(xswn.gate) - v(inn), v(xswn.gate) - v(topn))
meas tran stress_p_max max stress_p
meas tran stress_n_max max stress_n
let gate_stress_v = max(stress_p_max, stress_n_max)
echo "gate_stress_v = $&gate_stress_v"
.endc
.end
