V-T-V stage A gain on its converter input path
* ==============================================================================
* vtv_gain.sp           Stage A gain under the converter's phases
* ==============================================================================
* casvet.trim fills in the fields between at signs

.include @HEADER@
.include @NETLIST@
@FIXTURES@
.include @ROOT@/spice/vtv.spice

* The held top plates float in DC, so the operating point needs a path.
* 10 Gohm moves a held plate by under 1 uV per conversion. trtol=1 matches the
* converter run, where the co-simulated logic forces it. The gain's trip-time
* differences are picoseconds, so reltol sets its accuracy: 1e-3 read the
* small-signal gain 11 % low, and 1e-4 agrees with Gear at 1e-4 within 1 %.
.option klu reltol=1e-4 rshunt=1e10 trtol=1
.nodeset v(vbn)=0.38 v(vbc)=0.8 v(vbp)=0.6 v(vbpc)=0.47

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
vvdda   vdda_board  0  {vdd}
rvdda   vdda_board  vdda  0.5
vvref   vref_board  0  {vref}
rvref   vref_board  vref  1
iibias  vdda  ibias  10u

* simulator temperature as a node voltage, read back to prove the override
bcelsius celsius 0 v=temper

vtrim2  trim2  0  {@TRIM2@*vdd}
vtrim1  trim1  0  {@TRIM1@*vdd}
vtrim0  trim0  0  {@TRIM0@*vdd}

* differential levels at 0.60 V common mode, 50 ohm per side
vinp    vinp_board  0  pwl(@SOURCE_P@)
vinn    vinn_board  0  pwl(@SOURCE_N@)
rinp    vinp_board  vinp  50
rinn    vinn_board  vinn  50

* ------------------------------------------------------------------------------
* Phases of the conversion logic
* ------------------------------------------------------------------------------
* Stage A sees the logic's edges with 100 ps slopes: 7.5 ns of sampling, pre
* for 5 ns with chop set at its start, and start half a cycle after pre ends.
* The eight SAR cycles between sampling and pre are left out, since the array
* is held and nothing else acts on the top plates then, so a conversion here
* lasts @PERIOD@ ns.
vsmp     smp     0  pulse(0 {vdd} 0     100p 100p 7.4n  @PERIOD@n)
vpre     pre     0  pulse(0 {vdd} 10n   100p 100p 4.9n  @PERIOD@n)
vstart   start   0  pulse(0 {vdd} @START@n 100p 100p @START_WIDTH@n @PERIOD@n)
vchop    chop    0  pulse(0 {vdd} 10n   100p 100p @CHOP_WIDTH@n @CHOP_PERIOD@n)
vlow     low     0  0

* ------------------------------------------------------------------------------
* Stage A's input path
* ------------------------------------------------------------------------------
xsample_p vinp topp smp vdda 0 bootstrap_switch
xsample_n vinn topn smp vdda 0 bootstrap_switch

* C_S of 255 units held at reset (9.38 pF), the array's top-plate route and
* the assembly's route to the comparator, stage A and the bank
xarray_p  topp  0  cap_cmim w=79.02u l=79.02u
xarray_n  topn  0  cap_cmim w=79.02u l=79.02u
cwire_array_p topp 0 40f
cwire_array_n topn 0 40f
cwire_top_p   topp 0 15f
cwire_top_n   topn 0 15f

* comparator held in reset, bank switches open
xcompare topp topn low compare_p compare_n vdda 0 strongarm
xbank topp topn res_p res_n low low low low low low chop vdda 0 residue_bank

* ------------------------------------------------------------------------------
* Stage A and the chain after it
* ------------------------------------------------------------------------------
* The bias lines carry the three stages as in the assembly, since their
* decoupling and loads set how far vbn and vbn_out move while stage A's legs
* start, which moves stage A's gain by about 2 % at tt.
xbias ibias vbn vbn_out vbc vbp vbpc vsteer vsteer_off vdda 0 vtv_bias

xsta topp topn abp abn pre start doneab chop trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vref vdda 0 vtv trip=0.475 window=2.8u
xstb abp  abn  bcp bcn pre doneab donebc low  trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vdda vdda 0 vtv
xstc bcp  bcn  res_p res_n pre donebc donec low trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vdda vdda 0 vtv

* the assembly's inter-stage capacitors and routes
xstage_ab_p  abp  0  cap_cmim w=75.17u l=75.17u
xstage_ab_n  abn  0  cap_cmim w=75.17u l=75.17u
xstage_bc_p  bcp  0  cap_cmim w=70.05u l=70.05u
xstage_bc_n  bcn  0  cap_cmim w=70.05u l=70.05u
cwire_ab_p   abp  0  22f
cwire_ab_n   abn  0  22f
cwire_bc_p   bcp  0  22f
cwire_bc_n   bcn  0  22f
xstage_out_p res_p 0  cap_cmim w=25.05u l=25.05u
xstage_out_n res_n 0  cap_cmim w=25.05u l=25.05u
cwire_out_p  res_p 0  15f
cwire_out_n  res_n 0  15f

.control
set num_threads=1
save v(vdda) v(vdda_board) v(celsius) v(vinp_board) v(vinn_board) v(topp) v(topn)
+    v(abp) v(abn) v(doneab) v(chop)
* I_OUT leg probes, trimmed run only
@PROBE_SAVE@
tran 20p @STOP@ 0 @MAXSTEP@
@PROBE_WRITE@

let source = v(vinp_board) - v(vinn_board)
let top = v(topp) - v(topn)
let output = v(abp) - v(abn)
let half = v(vdda)[0]/2

* Per conversion: the source and the top plates at the end of sampling, the
* top plates and chop just before start, and stage A's output 0.5 ns after
* its done rises, the instant at which the assembly bench reads it. Stage B
* then only moves the common mode.
let k = 0
while k < @COUNT@
  let t_sampled = k*@PERIOD@n + 7.5n
  let t_start = k*@PERIOD@n + @START@n
  let t_input = t_start - 0.1n
  unlet m_source m_tracked m_input m_chop m_done m_output
  meas tran m_source find source at=$&t_sampled
  meas tran m_tracked find top at=$&t_sampled
  meas tran m_input find top at=$&t_input
  meas tran m_chop find v(chop) at=$&t_input
  meas tran m_done when v(doneab)=$&half rise=1 td=$&t_start
  let t_read = m_done + 0.5n
  meas tran m_output find output at=$&t_read
  let time_a = (m_done - t_start)*1e9
  echo "point_$&k = $&m_input $&m_output $&time_a $&m_tracked $&m_source $&m_chop"
  let k = k + 1
end

let supply = v(vdda_board)[0]
let degrees = v(celsius)[0]
echo "sim_vdd = $&supply"
echo "sim_temp = $&degrees"
.endc

.end
