CASVET converter on a DC input
* ==============================================================================
* adc_dc.sp             Converter at one corner under its control logic
* ==============================================================================
* adc_dc.py fills in the fields between at signs. It runs the circuit above
* the restart include once as the power-up, then the whole deck.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/vtv.spice
.include @ROOT@/spice/casvet_core.spice

* PSP evaluation dominates, and KLU still saves a few percent. KLU breaks
* .noise, which this bench does not run. The stages' gains rest on trip-time
* differences of picoseconds, and the default reltol of 1e-3 moved stage A's
* small-signal gain by 11 %, so the run takes the stage benches' 1e-4.
.option klu reltol=1e-4

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
* RISEN is 0 in the power-up run, where every source ramps up from zero over
* 20 ns so that the operating point is the trivial all-zero one (a 5 ns ramp
* stopped the slow corner with 'timestep too small'). It is 1 in the converter
* run, which restarts from the power-up's last node voltages.

* supplies and reference behind their package resistance
vvdda   vdda_board  0  pwl(0 {@RISEN@*vdd} 20n {vdd})
rvdda   vdda_board  vdda  0.5
vvref   vref_board  0  pwl(0 {@RISEN@*vref} 20n {vref})
rvref   vref_board  vref  1

* mirror input current, from vdda so that it counts in the analog power
iibias  vdda  ibias  pwl(0 {@RISEN@*10u} 20n 10u)
ribias  vdda  ibias  1meg

* differential DC input at 0.60 V common mode, 50 ohm per side
vinp    vinp_board  0  pwl(0 {@RISEN@*(0.6 + @VDIFF@/2)} 20n {0.6 + @VDIFF@/2})
vinn    vinn_board  0  pwl(0 {@RISEN@*(0.6 - @VDIFF@/2)} 20n {0.6 - @VDIFF@/2})
rinp    vinp_board  vinp  50
rinn    vinn_board  vinn  50

* trim pins
vtrim2  trim2  0  pwl(0 {@RISEN@*@TRIM2@*vdd} 20n {@TRIM2@*vdd})
vtrim1  trim1  0  pwl(0 {@RISEN@*@TRIM1@*vdd} 20n {@TRIM1@*vdd})
vtrim0  trim0  0  pwl(0 {@RISEN@*@TRIM0@*vdd} 20n {@TRIM0@*vdd})

* The 200 MHz clock and the reset come from a table of the board's edge
* times, mid-swing of 100 ps edges, in place of an analog clock through a kit
* buffer and a bridge.
aboard  [clk_d rst_d] board_edges
.model  board_edges  d_source  input_file="@EDGES@"

* ngspice hands the logic each edge before the analog step that reaches it is
* accepted, and Icarus cannot step back when that step is rejected ('time
* reversal'). A breakpoint 5 ps before every edge keeps that step at 10 ps.
vmark   marks  0  pwl(0 0 2.5n 0 r=0 td=@MARKS@)
rmark   marks  0  1k

* ------------------------------------------------------------------------------
* Conversion control in Icarus
* ------------------------------------------------------------------------------
abin    [cmp_a done_a] [cmp_d done_d] bridge_in
.model  bridge_in  adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd}
+                              rise_delay=10p fall_delay=10p

actrl   [clk_d rst_d cmp_d done_d]
+       [smp_d cmpclk_d share1_d share2a_d share2b_d write1_d write2a_d
+        write2b_d chop_d pre_d start_d dout7_d dout6_d dout5_d dout4_d
+        dout3_d dout2_d dout1_d dout0_d dvalid_d late_d
+        dap6_d dap5_d dap4_d dap3_d dap2_d dap1_d dap0_d
+        dbp6_d dbp5_d dbp4_d dbp3_d dbp2_d dbp1_d dbp0_d drp_d
+        dan6_d dan5_d dan4_d dan3_d dan2_d dan1_d dan0_d
+        dbn6_d dbn5_d dbn4_d dbn3_d dbn2_d dbn1_d dbn0_d drn_d] ctrl
* ngspice lowers the case of the image path, so the image is named relative
* to the run folder, where the bench compiles it.
.model  ctrl  d_cosim  simulation="ivlng" delay=10p
+       sim_args=["@VVP@"]

about   [smp_d cmpclk_d
+        dap6_d dap5_d dap4_d dap3_d dap2_d dap1_d dap0_d
+        dbp6_d dbp5_d dbp4_d dbp3_d dbp2_d dbp1_d dbp0_d drp_d
+        dan6_d dan5_d dan4_d dan3_d dan2_d dan1_d dan0_d
+        dbn6_d dbn5_d dbn4_d dbn3_d dbn2_d dbn1_d dbn0_d drn_d
+        share1_d share2a_d share2b_d write1_d write2a_d write2b_d
+        chop_d pre_d start_d]
+       [smp_l cmpclk_l
+        dap6_l dap5_l dap4_l dap3_l dap2_l dap1_l dap0_l
+        dbp6_l dbp5_l dbp4_l dbp3_l dbp2_l dbp1_l dbp0_l drp_l
+        dan6_l dan5_l dan4_l dan3_l dan2_l dan1_l dan0_l
+        dbn6_l dbn5_l dbn4_l dbn3_l dbn2_l dbn1_l dbn0_l drn_l
+        share1_l share2a_l share2b_l write1_l write2a_l write2b_l
+        chop_l pre_l start_l] bridge_out
.model  bridge_out  dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                               t_rise=100p t_fall=100p input_load=1f

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xcore vinp vinn vref ibias trim2 trim1 trim0
+ smp_l cmpclk_l
+ dap6_l dap5_l dap4_l dap3_l dap2_l dap1_l dap0_l dbp6_l dbp5_l dbp4_l dbp3_l dbp2_l dbp1_l dbp0_l drp_l
+ dan6_l dan5_l dan4_l dan3_l dan2_l dan1_l dan0_l dbn6_l dbn5_l dbn4_l dbn3_l dbn2_l dbn1_l dbn0_l drn_l
+ share1_l share2a_l share2b_l write1_l write2a_l write2b_l chop_l pre_l start_l
+ cmp_a done_a vdda 0 casvet_core

* ------------------------------------------------------------------------------
* Restart
* ------------------------------------------------------------------------------
* One .ic line for every node, written from the end of the power-up run
.include @INITIAL@

.control
set num_threads=1
save v(smp_l) v(chop_l) v(drp_l) v(drn_l) v(share1_l) v(share2a_l) v(share2b_l) v(write1_l) v(pre_l)
+ v(start_l) v(xcore.doneab) v(xcore.donebc) v(xcore.donec) v(xcore.topp) v(xcore.topn) v(xcore.abp)
+ v(xcore.abn) v(xcore.bcp) v(xcore.bcn) v(xcore.outp) v(xcore.outn) v(xcore.xbank.c1x)
+ v(xcore.xbank.c1y) v(xcore.xbank.c2ax) v(xcore.xbank.c2ay) v(xcore.xbank.c2bx) v(xcore.xbank.c2by)
+ v(xcore.xstc.xcore.out_mirror_p) v(xcore.xstc.xcore.out_mirror_n) i(vvdda) i(vvref)
* Steps are held to 0.1 ns. With 0.5 ns the run stopped with 'timestep too
* small' where both detectors of a stage tripped together after a long step,
* and without a maximum ngspice caps the step at the 20 ps print step.
tran 20p @STOP@ 0 0.1n
rusage all
@MEASURES@
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(smp_l) v(chop_l) v(drp_l) v(drn_l) v(share1_l) v(share2a_l) v(share2b_l)
+ v(write1_l) v(pre_l) v(start_l) v(xcore.doneab) v(xcore.donebc) v(xcore.donec) v(xcore.topp)
+ v(xcore.topn) v(xcore.abp) v(xcore.abn) v(xcore.bcp) v(xcore.bcn) v(xcore.outp) v(xcore.outn)
+ v(xcore.xbank.c1x) v(xcore.xbank.c1y) v(xcore.xbank.c2ax) v(xcore.xbank.c2ay) v(xcore.xbank.c2bx)
+ v(xcore.xbank.c2by) v(xcore.xstc.xcore.out_mirror_p) v(xcore.xstc.xcore.out_mirror_n)
.endc

.end
