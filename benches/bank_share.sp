CASVET residue bank share ratio, settling and release offset
* ==============================================================================
* bank_share.sp         Residue bank write, share and release testbench
* ==============================================================================

* The bank plates float at the operating point, and at slow it failed without
* rshunt. 1 Tohm moves a bank plate by a few microvolts over one share.
.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vddbank vddbank 0   {vdd}
vcm     vcm     0   0.6

* ------------------------------------------------------------------------------
* Stage C stand-in
* ------------------------------------------------------------------------------
* Written differential of 0.1 V around 0.8 V in the first 30 ns of each
* 100 ns phase, zero otherwise. 1 kohm stands for the source resistance.
vdiff   dsrc    0   pwl(0 0.1 30n 0.1 30.1n 0 100n 0 100.1n 0.1 130n 0.1 130.1n 0
+                       200n 0 200.1n 0.1 230n 0.1 230.1n 0 300n 0 300.1n 0.1
+                       330n 0.1 330.1n 0 400n 0 400.1n 0.1 430n 0.1 430.1n 0)
bwp     srcp    0   v = 0.8 + 0.5*v(dsrc)
bwn     srcn    0   v = 0.8 - 0.5*v(dsrc)
rwp     srcp    outp  1k
rwn     srcn    outn  1k
* 25.05u square is 0.95 pF (C_G)
xcgp    outp    0   cap_cmim  w=25.05u l=25.05u
xcgn    outn    0   cap_cmim  w=25.05u l=25.05u

* ------------------------------------------------------------------------------
* Top-plate stand-in
* ------------------------------------------------------------------------------
* 79.65u square is 9.53 pF. The 1 Gohm resistors only give the operating
* point a path and leak under 0.1 mV over one share. Phase E resets the top
* plates to 0.5 V differential, as a sampled input would leave them.
xcsp    topp    0   cap_cmim  w=79.65u l=79.65u
xcsn    topn    0   cap_cmim  w=79.65u l=79.65u
rbp     topp    vcm 1g
rbn     topn    vcm 1g
vinp    inp     0   pwl(0 0.6 400n 0.6 400.1n 0.85)
vinn    inn     0   pwl(0 0.6 400n 0.6 400.1n 0.35)
xmrpn   topp    rstd  inp 0    sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p pd=21.52u as=6.8p ps=42.72u
xmrpp   topp    rstb  inp vdd  sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p pd=21.52u as=6.8p ps=42.72u
xmrnn   topn    rstd  inn 0    sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p pd=21.52u as=6.8p ps=42.72u
xmrnp   topn    rstb  inn vdd  sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p pd=21.52u as=6.8p ps=42.72u

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Phase A and C: C1 written, C2a zero, shared together. Phase B and D: the
* other way round. Chop is high from C on. Phase E repeats A on top of the
* reset input. Its release offset is printed apart, because the real bank
* is released with the residue, not the input, across the top plates.
vrst    rsts    0   pulse({vdd} 0 58n 0.1n 0.1n 41.8n 100n)
vwr1    wr1s    0   pwl(0 0 2n 0 2.1n {vdd} 28n {vdd} 28.1n 0
+                       132n 0 132.1n {vdd} 158n {vdd} 158.1n 0
+                       202n 0 202.1n {vdd} 228n {vdd} 228.1n 0
+                       332n 0 332.1n {vdd} 358n {vdd} 358.1n 0
+                       402n 0 402.1n {vdd} 428n {vdd} 428.1n 0)
vwr2a   wr2as   0   pwl(0 0 32n 0 32.1n {vdd} 58n {vdd} 58.1n 0
+                       102n 0 102.1n {vdd} 128n {vdd} 128.1n 0
+                       232n 0 232.1n {vdd} 258n {vdd} 258.1n 0
+                       302n 0 302.1n {vdd} 328n {vdd} 328.1n 0
+                       432n 0 432.1n {vdd} 458n {vdd} 458.1n 0)
vsh     shs     0   pulse(0 {vdd} 62n 0.1n 0.1n 35.9n 100n)
vchop   chops   0   pwl(0 0 200n 0 200.1n {vdd})

xbrst   rstd    rsts   vdd 0  sg13g2_buf_4
xirst   rstb    rstd   vdd 0  sg13g2_inv_4
xbwr1   write1  wr1s   vdd 0  sg13g2_buf_1
xbwr2a  write2a wr2as  vdd 0  sg13g2_buf_1
xbsh1   share1  shs    vdd 0  sg13g2_buf_1
xbsh2a  share2a shs    vdd 0  sg13g2_buf_1
xbchop  chop    chops  vdd 0  sg13g2_buf_1
xbzero  zero    0      vdd 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbank   topp topn outp outn share1 share2a zero write1 write2a zero chop
+       vddbank 0 residue_bank

* ------------------------------------------------------------------------------
* On-resistance at 0.60 V
* ------------------------------------------------------------------------------
* Copies with write closed and share closed from 5 ns, 1 mV across each path,
* read at 40 ns. The share gates are bootstrapped, so they need an edge and
* have no on state at the operating point. The internal plate voltage splits
* the path into share and write parts.
vshron  shrons  0   pwl(0 0 5n 0 5.1n {vdd})
xbshron ron_share shrons vdd 0 sg13g2_buf_1
vr1t    r1t     0   0.601
vr1o    r1o     0   0.599
vr2t    r2t     0   0.601
vr2o    r2o     0   0.599
xron1   r1t vcm r1o vcm ron_share 0 0 vdd 0 0 0 vdd 0 residue_bank
xron2   vcm r2t r2o vcm 0 ron_share 0 0 vdd 0 0 vdd 0 residue_bank

.control
set num_threads=1
save v(topp) v(topn) v(xbank.c1x) v(xbank.c1y) v(xbank.c2ax) v(xbank.c2ay)
+    v(share1) v(vdd) i(vddbank) i(vr1t) i(vr2t) v(xron1.c1x) v(xron2.c2ax)
+    v(outp) v(outn) v(xbank.c2bx) v(xbank.c2by) v(xbank.share1_x_gate) v(xbank.share1_y_gate)
+    v(xbank.share2a_x_gate) v(xbank.share2a_y_gate) v(xbank.share2b_x_gate) v(xbank.share2b_y_gate)
tran 0.1n 500n

meas tran vsupply find v(vdd) at=1n > /dev/null
let half = 0.5*vsupply

* on-resistance
meas tran ir1 find i(vr1t) at=40n > /dev/null
meas tran ir2 find i(vr2t) at=40n > /dev/null
meas tran vx1 find v(xron1.c1x) at=40n > /dev/null
meas tran vx2 find v(xron2.c2ax) at=40n > /dev/null
let ron_share1 = (0.601 - vx1)/abs(ir1)
let ron_write1 = (vx1 - 0.599)/abs(ir1)
let ron_share2 = (0.601 - vx2)/abs(ir2)
let ron_write2 = (vx2 - 0.599)/abs(ir2)

* share ratios, settling and release offset per phase
* A failed measure keeps its old value, so each one starts from -1 and a
* miss reports a settling time of 1 s.
let vtop = v(topp) - v(topn)
let k_all = vector(5)
let settle_all = vector(5)
let offset_all = vector(5)
let write_all = vector(5)
let phase = 0
while phase < 5
  let t0 = phase*100e-9
  let tw = t0 + 61e-9
  let tend = t0 + 97.5e-9
  let trel = t0 + 99.5e-9
  meas tran vw1 find v(xbank.c1x) at=$&tw > /dev/null
  meas tran vw2 find v(xbank.c1y) at=$&tw > /dev/null
  meas tran vw3 find v(xbank.c2ax) at=$&tw > /dev/null
  meas tran vw4 find v(xbank.c2ay) at=$&tw > /dev/null
  meas tran vt0 find vtop at=$&tw > /dev/null
  meas tran vt1 find vtop at=$&tend > /dev/null
  meas tran vt2 find vtop at=$&trel > /dev/null
  let ton = -1
  let tlast = -1
  meas tran ton when v(share1)=half rise=1 from=$&tw > /dev/null
  if phase = 0 or phase = 2 or phase = 4
    let written = vw1 - vw2
  else
    let written = vw3 - vw4
  end
  let k_all[phase] = (vt1 - vt0)/written
  * written plates against stage C's output just before the write opens
  let twe = t0 + 27.9e-9
  meas tran vo1 find v(outp) at=$&twe > /dev/null
  meas tran vo2 find v(outn) at=$&twe > /dev/null
  if phase = 0 or phase = 2 or phase = 4
    meas tran ve1 find v(xbank.c1x) at=$&twe > /dev/null
    meas tran ve2 find v(xbank.c1y) at=$&twe > /dev/null
  else
    meas tran ve1 find v(xbank.c2ax) at=$&twe > /dev/null
    meas tran ve2 find v(xbank.c2ay) at=$&twe > /dev/null
  end
  let write_all[phase] = (abs(ve1 - ve2) - abs(vo1 - vo2))/abs(vo1 - vo2)
  let err = abs(vtop - vt1)
  meas tran tlast when err=0.8m fall=last from=$&ton to=$&tend > /dev/null
  let settle_all[phase] = tlast - ton
  if ton < 0 or tlast < 0
    let settle_all[phase] = 1
  end
  let offset_all[phase] = vt2 - vt1
  let phase = phase + 1
end

* largest voltage across a share switch's oxide, to source or to drain
let stress = vector(12)
let stress[0] = vecmax(v(xbank.share1_x_gate) - v(xbank.c1x))
let stress[1] = vecmax(v(xbank.share1_x_gate) - v(topp))
let stress[2] = vecmax(v(xbank.share1_y_gate) - v(xbank.c1y))
let stress[3] = vecmax(v(xbank.share1_y_gate) - v(topn))
let stress[4] = vecmax(v(xbank.share2a_x_gate) - v(xbank.c2ax))
let stress[5] = vecmax(v(xbank.share2a_x_gate) - v(topn))
let stress[6] = vecmax(v(xbank.share2a_y_gate) - v(xbank.c2ay))
let stress[7] = vecmax(v(xbank.share2a_y_gate) - v(topp))
let stress[8] = vecmax(v(xbank.share2b_x_gate) - v(xbank.c2bx))
let stress[9] = vecmax(v(xbank.share2b_x_gate) - v(topn))
let stress[10] = vecmax(v(xbank.share2b_y_gate) - v(xbank.c2by))
let stress[11] = vecmax(v(xbank.share2b_y_gate) - v(topp))
let gate_stress_v = vecmax(stress)

* energy of one write and share over phase A, taken per conversion at 10 MS/s
meas tran qbank integ i(vddbank) from=0 to=100n > /dev/null
let bank_power_uw = abs(qbank)*vsupply*10e6*1e6

let k1 = k_all[0]
let k2 = k_all[1]
let k1_chop = k_all[2]
let k2_chop = k_all[3]
let settle_ns = vecmax(settle_all[0,3])*1e9
let settle_input_ns = settle_all[4]*1e9
let offset_mv = vecmax(abs(offset_all[0,3]))*1e3
let offset_input_mv = offset_all[4]*1e3
let write_settle_pct = vecmax(abs(write_all[0,3]))*100
print k1 k2 k1_chop k2_chop settle_ns settle_input_ns offset_mv offset_input_mv
print ron_share1 ron_share2 ron_write1 ron_write2 bank_power_uw gate_stress_v write_settle_pct
.endc

.end
