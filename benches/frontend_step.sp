Sampling front end DAC step testbench

* ==============================================================================
* frontend_step.sp      Top-plate steps and bottom-plate settling
* ==============================================================================

* The held top plates float in DC, and the operating point does not converge
* without a path.  10 Gohm on every node leaks under 0.1 pA per mV.
.option method=gear reltol=1e-4 rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda    vdda  0     {vdd}
vddd    vddd  0     {vdd}
vrefs   vref  0     {vref}

* ------------------------------------------------------------------------------
* Input at mid-scale
* ------------------------------------------------------------------------------
vinp    srcp  0     0.6
vinn    srcn  0     0.6
rsp     srcp  inp   50
rsn     srcn  inn   50

* ------------------------------------------------------------------------------
* Sample and controls from kit cells
* ------------------------------------------------------------------------------
* Track for 7.5 ns, then lower P and raise N by bit 6 at 15 ns and by bit 0
* at 25 ns, and raise P by the residue unit at 35 ns.
vsmp    smpin 0     pwl(0 0 0.5n 0 0.6n {vdd} 8n {vdd} 8.1n 0)
va6     a6in  0     pwl(0 {vdd} 15n {vdd} 15.1n 0)
vb6     b6in  0     pwl(0 0 15n 0 15.1n {vdd})
va0     a0in  0     pwl(0 {vdd} 25n {vdd} 25.1n 0)
vb0     b0in  0     pwl(0 0 25n 0 25.1n {vdd})
vr      rin   0     pwl(0 0 35n 0 35.1n {vdd})
xbsmp   smp   smpin vddd  0     sg13g2_buf_1
xba6    a6p   a6in  vddd  0     sg13g2_buf_2
xbb6    b6n   b6in  vddd  0     sg13g2_buf_2
xba0    a0p   a0in  vddd  0     sg13g2_buf_2
xbb0    b0n   b0in  vddd  0     sg13g2_buf_2
xbr     rp    rin   vddd  0     sg13g2_buf_2

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xswp    inp   topp  smp   vdda  0     bootstrap_switch
xswn    inn   topn  smp   vdda  0     bootstrap_switch
xcdacp  topp  a6p   vddd  vddd  vddd  vddd  vddd  a0p
+             0     0     0     0     0     0     0     rp    vref  vdda  0  cdac
xcdacn  topn  vddd  vddd  vddd  vddd  vddd  vddd  vddd
+             b6n   0     0     0     0     0     b0n   vddd  vref  vdda  0  cdac
xsa     topp  topn  0     outp  outn  vdda  0     strongarm
.nodeset v(topp)=0.6 v(topn)=0.6
.save v(vdda) v(vref) v(topp) v(topn) v(a6p) v(b6n) v(a0p) v(b0n)
+     v(xcdacp.ba6) v(xcdacn.bb6) v(xcdacp.ba0) v(xcdacn.bb0)

.control
set num_threads=1
tran 5p 45n
let half = v(vdda)[0]/2
let reference = v(vref)[0]
let vdiff = v(topp) - v(topn)

* steps
let d6a = 0
let d6b = 0
let d0a = 0
let d0b = 0
let dra = 0
let drb = 0
meas tran d6a find vdiff at=14.5n
meas tran d6b find vdiff at=19.5n
meas tran d0a find vdiff at=24.5n
meas tran d0b find vdiff at=29.5n
meas tran dra find vdiff at=34.5n
meas tran drb find vdiff at=39.5n
let step6_mv = 1e3*(d6a - d6b)
let step0_mv = 1e3*(d0a - d0b)
let stepr_mv = 1e3*(drb - dra)
let ratio_64 = step6_mv/step0_mv
let ratio_2 = step0_mv/stepr_mv

* Parasitic on each top plate from the bit 6 step against the drawn array
let unit = 36.8e-15
let top_parasitic_ff = 1e15*(64*unit*reference/(step6_mv/2e3) - 255*unit)

* bottom-plate settling to 0.1 LSB
let band = 0.78125m
let high = reference - band
let tc6a = 0
let tc6b = 0
let tc0a = 0
let tc0b = 0
meas tran tc6a when v(a6p)=$&half fall=1
meas tran tc6b when v(b6n)=$&half rise=1
meas tran tc0a when v(a0p)=$&half fall=1
meas tran tc0b when v(b0n)=$&half rise=1

* last time outside the band, within 8 ns of the control edge
let window = (time gt tc6a) and (time lt tc6a + 8n)
let late = vecmax(time*window*(abs(v(xcdacp.ba6)) gt band))
let settle_a6 = late - tc6a
let window = (time gt tc6b) and (time lt tc6b + 8n)
let late = vecmax(time*window*(abs(v(xcdacn.bb6) - reference) gt band))
let settle_b6 = late - tc6b
let window = (time gt tc0a) and (time lt tc0a + 8n)
let late = vecmax(time*window*(abs(v(xcdacp.ba0)) gt band))
let settle_a0 = late - tc0a
let window = (time gt tc0b) and (time lt tc0b + 8n)
let late = vecmax(time*window*(abs(v(xcdacn.bb0) - reference) gt band))
let settle_b0 = late - tc0b
let settle = vector(4)
let settle[0] = settle_a6
let settle[1] = settle_b6
let settle[2] = settle_a0
let settle[3] = settle_b0
let settle_ns = 1e9*vecmax(settle)
let settle_min_ns = 1e9*vecmin(settle)

echo "step6_mv = $&step6_mv"
echo "step0_mv = $&step0_mv"
echo "stepr_mv = $&stepr_mv"
echo "ratio_64 = $&ratio_64"
echo "ratio_2 = $&ratio_2"
echo "top_parasitic_ff = $&top_parasitic_ff"
echo "settle_ns = $&settle_ns"
echo "settle_min_ns = $&settle_min_ns"
.endc
.end
