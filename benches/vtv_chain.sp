V-T-V chain of three stages with stand-in nodes
* ==============================================================================
* vtv_chain.sp          Three V-T-V stages in a chain at the converter's timing
* ==============================================================================

.include $ROOT/spice/vtv.spice
* The stage benches' trapezoidal setting (KLU, trtol=1) read stage A 7 % low
* here at tt (1.941 against 2.097, with a transmission gate at the input) and
* ran 13 % longer, so the chain keeps Gear.
.option method=gear reltol=1e-4 rshunt=1e12
* bias hint for the operating point
.nodeset v(ibias)=0.4 v(vbn)=0.38 v(vbc)=0.8 v(vbp)=0.6 v(vbpc)=0.47

* ---- supplies and board bias -------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_board 0 {vref}
rreference vref_board vref 1
ibias   vdd ibias 10u
xbias   ibias vbn vbn_out vbc vbp vbpc vsteer vsteer_off vdd vss vtv_bias

* simulator temperature as a node voltage, read back for each run
bcelsius celsius 0 v=temper

* ---- trim code 3 -------------------------------------------------------------
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* ---- input through 50 ohm and the sampling switch, one level a conversion ----
* -3, +1, -0.3, +0.3, -1 and +3 mV differential at 0.6 V common mode
vsource_p src_p 0 pwl(0n 0.59850 99.8n 0.59850 100n 0.60050 199.8n 0.60050 200n 0.59985
+ 299.8n 0.59985 300n 0.60015 399.8n 0.60015 400n 0.59950 499.8n 0.59950 500n 0.60150
+ 599.8n 0.60150)
vsource_n src_n 0 pwl(0n 0.60150 99.8n 0.60150 100n 0.59950 199.8n 0.59950 200n 0.60015
+ 299.8n 0.60015 300n 0.59985 399.8n 0.59985 400n 0.60050 499.8n 0.60050 500n 0.59850
+ 599.8n 0.59850)
rsource_p src_p sw_p 50
rsource_n src_n sw_n 50
* Stage A leaves its plates near its trip level, and the switch must restore
* them within the window. A 20 um transmission gate fell short at slow, where
* stage A then read 3.69 against 2.03 with the bootstrapped switch.
vsample   sample   0 pulse(0 {vdd} 0 100p 100p 7.4n 100n)
xsample_p sw_p top_p sample vdd vss bootstrap_switch
xsample_n sw_n top_n sample vdd vss bootstrap_switch

* ---- phases at the logic's times ---------------------------------------------
* pre in cycle 11, start from the middle of cycle 12, chop set at cycle 11
vpre   pre   0 pulse(0 {vdd} 55n 100p 100p 4.9n 100n)
vstart start 0 pulse(0 {vdd} 62.5n 100p 100p 92.4n 100n)
vchop  chop  0 pwl(55n {0*vdd} 55.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd}
+ 255n {0*vdd} 255.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd}
+ 555n {1*vdd} 555.1n {0*vdd})

* ---- stand-in nodes, the assembly's node totals less the stage parasitics -----
*   node            stand-in
*   top plate       9.48 pF
*   A out, B in     8.49 pF
*   B out, C in     7.39 pF
*   C out           0.95 pF per side, plus 2.64 pF floating
xtop_p  top_p vss cap_cmim w=79.45u l=79.45u
xtop_n  top_n vss cap_cmim w=79.45u l=79.45u
xab_p   ab_p  vss cap_cmim w=75.27u l=75.27u
xab_n   ab_n  vss cap_cmim w=75.27u l=75.27u
xbc_p   bc_p  vss cap_cmim w=70.16u l=70.16u
xbc_n   bc_n  vss cap_cmim w=70.16u l=70.16u
xcg_p   res_p vss cap_cmim w=25.05u l=25.05u
xcg_n   res_n vss cap_cmim w=25.05u l=25.05u
* residue bank while written, as two halves of opposite orientation
xbank_a res_p res_n cap_cmim w=29.61u l=29.61u
xbank_b res_n res_p cap_cmim w=29.61u l=29.61u

* ---- stages ------------------------------------------------------------------
xstage_a top_p top_n ab_p  ab_n  pre start  done_a chop trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vref vdd vss vtv trip=0.475 window=2.8u
xstage_b ab_p  ab_n  bc_p  bc_n  pre done_a done_b vss  trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vdd vdd vss vtv
xstage_c bc_p  bc_n  res_p res_n pre done_b done_c vss  trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vdd vdd vss vtv

.control
set num_threads=1
save v(vdd) v(celsius) v(top_p) v(top_n) v(ab_p) v(ab_n) v(bc_p) v(bc_n) v(res_p) v(res_n)
+ v(done_a) v(done_b) v(done_c) v(chop) v(xstage_c.xcore.out_mirror_p) v(xstage_c.xcore.out_mirror_n)

let count   = 6
let gains_a = vector(2)
let gains_b = vector(2)
let gains_c = vector(2)
let supplies = vector(2)
let celsius_runs = vector(2)

* ---- the corner's run, then the reference at 27 C and 1.20 V ------------------
* The reference run is left out where the corner already sits at 27 C and
* 1.20 V. alterparam needs the reset to reach the sources, and the reset
* restores the header's temperature, so the option comes after it.
let pass = 0
let passes = 1
while pass < passes
  if pass = 1
    alterparam vdd=1.2
    reset
    option temp=27
  end
  tran 20p 600n 0 0.1n

  let input  = v(top_p) - v(top_n)
  let out_a  = v(ab_p)  - v(ab_n)
  let out_b  = v(bc_p)  - v(bc_n)
  let out_c  = v(res_p) - v(res_n)
  let common_c = (v(res_p) + v(res_n))/2
  let room_p = v(res_p) - v(xstage_c.xcore.out_mirror_p)
  let room_n = v(res_n) - v(xstage_c.xcore.out_mirror_n)
  let half   = v(vdd)[0]/2
  let vin    = vector(count)
  let va     = vector(count)
  let va_raw = vector(count)
  let vb     = vector(count)
  let vc     = vector(count)
  let slowest = 0
  let fall_c = 0
  let room_c = 1

  * ---- one conversion at a time ----------------------------------------------
  * Stage A's output flips sign with chop, so it is read with the chop sign.
  * Each stage is read 0.2 ns after its done rises.
  let k = 0
  while k < count
    let t_start = k*100n + 62.5n
    let n = k + 1
    unlet m_in m_chop m_da m_db m_dc m_a m_b m_c m_cm0 m_cm1 m_rp m_rn
    meas tran m_in find input at=$&t_start > /dev/null
    meas tran m_chop find v(chop) at=$&t_start > /dev/null
    meas tran m_da when v(done_a)=$&half rise=$&n > /dev/null
    meas tran m_db when v(done_b)=$&half rise=$&n > /dev/null
    meas tran m_dc when v(done_c)=$&half rise=$&n > /dev/null
    let t_a = m_da + 0.2n
    let t_b = m_db + 0.2n
    let t_c = m_dc + 0.2n
    meas tran m_a find out_a at=$&t_a > /dev/null
    meas tran m_b find out_b at=$&t_b > /dev/null
    meas tran m_c find out_c at=$&t_c > /dev/null
    meas tran m_cm0 find common_c at=$&m_db > /dev/null
    meas tran m_cm1 find common_c at=$&m_dc > /dev/null
    meas tran m_rp find room_p at=$&m_dc > /dev/null
    meas tran m_rn find room_n at=$&m_dc > /dev/null
    let sign = 1
    if m_chop > half
      let sign = -1
    end
    let vin[k] = m_in
    let va[k]  = sign*m_a
    let va_raw[k] = m_a
    let vb[k]  = m_b
    let vc[k]  = m_c
    let chain = m_dc - t_start
    if chain > slowest
      let slowest = chain
    end
    if m_cm0 - m_cm1 > fall_c
      let fall_c = m_cm0 - m_cm1
    end
    if m_rp < room_c
      let room_c = m_rp
    end
    if m_rn < room_c
      let room_c = m_rn
    end
    let k = k + 1
  end

  * ---- least-squares slopes --------------------------------------------------
  let gains_a[pass] = (mean(vin*va) - mean(vin)*mean(va)) / (mean(vin*vin) - mean(vin)^2)
  let gains_b[pass] = (mean(va_raw*vb) - mean(va_raw)*mean(vb)) / (mean(va_raw*va_raw) - mean(va_raw)^2)
  let gains_c[pass] = (mean(vb*vc)  - mean(vb)*mean(vc))  / (mean(vb*vb)   - mean(vb)^2)
  let supplies[pass] = v(vdd)[0]
  let celsius_runs[pass] = v(celsius)[0]

  * ---- figures of the corner's own run ---------------------------------------
  * The small-signal gain uses the two 0.3 mV conversions alone.
  if pass = 0
    let gain_a = gains_a[0]
    let gain_b = gains_b[0]
    let gain_c = gains_c[0]
    let gain_a_small = (va[3] - va[2]) / (vin[3] - vin[2])
    let chain_ns = slowest*1e9
    let supply = supplies[0]
    let degrees = celsius_runs[0]
    echo "gain_a = $&gain_a"
    echo "gain_b = $&gain_b"
    echo "gain_c = $&gain_c"
    echo "gain_a_small = $&gain_a_small"
    echo "chain_time_ns = $&chain_ns"
    echo "stage_c_cm_fall_v = $&fall_c"
    echo "stage_c_headroom_v = $&room_c"
    echo "sim_vdd = $&supply"
    echo "sim_temp = $&degrees"
    if abs(supply - 1.2) > 1e-6 | abs(degrees - 27) > 1e-3
      let passes = 2
    end
  end
  let pass = pass + 1
end

* ---- figures of the reference run --------------------------------------------
if passes = 2
  let reference_a = gains_a[1]
  let reference_b = gains_b[1]
  let reference_c = gains_c[1]
  let supply = supplies[1]
  let degrees = celsius_runs[1]
  echo "reference_gain_a = $&reference_a"
  echo "reference_gain_b = $&reference_b"
  echo "reference_gain_c = $&reference_c"
  echo "reference_vdd = $&supply"
  echo "reference_temp = $&degrees"
end
.endc

.end
