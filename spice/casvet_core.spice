* ==============================================================================
* casvet_core.spice     Converter assembly with drivers and wire loads
* ==============================================================================

.subckt casvet_core vinp vinn vref ibias trim2 trim1 trim0
+ smp_l cmpclk_l
+ dap6_l dap5_l dap4_l dap3_l dap2_l dap1_l dap0_l dbp6_l dbp5_l dbp4_l dbp3_l dbp2_l dbp1_l dbp0_l drp_l
+ dan6_l dan5_l dan4_l dan3_l dan2_l dan1_l dan0_l dbn6_l dbn5_l dbn4_l dbn3_l dbn2_l dbn1_l dbn0_l drn_l
+ share1_l share2a_l share2b_l write1_l write2a_l write2b_l chop_l pre_l start_l
+ cmp_o done_o vdda vss

* ------------------------------------------------------------------------------
* Drivers from the logic
* ------------------------------------------------------------------------------
* sampling and comparator clocks
* Each clock loads its driver with under 15 fF of gate, so buf_1 is enough.
* cmpclk toggles eight times a conversion, and a buf_4 there drew 3.6 uW at tt
* against 2.1 uW for the buf_1.
xdrive_sample  smp     smp_l     vdda vss sg13g2_buf_1
xdrive_compare cmpclk  cmpclk_l  vdda vss sg13g2_buf_1

* chop and chain phases (the array and the bank take the logic through their
* own kit-cell drivers)
xdrive_chop   chop    chop_l    vdda vss sg13g2_buf_2
xdrive_pre    pre     pre_l     vdda vss sg13g2_buf_2
xdrive_start  start   start_l   vdda vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Sampling, CDAC and comparator
* ------------------------------------------------------------------------------
xsample_p vinp topp smp vdda vss bootstrap_switch
xsample_n vinn topn smp vdda vss bootstrap_switch

xdacp topp dap6_l dap5_l dap4_l dap3_l dap2_l dap1_l dap0_l dbp6_l dbp5_l dbp4_l dbp3_l dbp2_l dbp1_l dbp0_l drp_l vref vdda vss cdac
xdacn topn dan6_l dan5_l dan4_l dan3_l dan2_l dan1_l dan0_l dbn6_l dbn5_l dbn4_l dbn3_l dbn2_l dbn1_l dbn0_l drn_l vref vdda vss cdac

xcompare topp topn cmpclk compare_p compare_n vdda vss strongarm
xcompare_out   cmp_o        compare_p vdda vss sg13g2_buf_1
* matches the load on the other output
xcompare_dummy compare_dummy compare_n vdda vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Residue chain
* ------------------------------------------------------------------------------
xbias ibias vbn vbn_out vbc vbp vbpc vsteer vsteer_off vdda vss vtv_bias

* Stage A senses the top plates directly and chops inside itself. Stages B and
* C are not chopped.
* Stage A's step line runs from vref, so its detectors trip near 0.48 V at
* every corner. The ramp from the 0.60 V plates then lasts from 2.4 ns at fast
* to 5 ns at slow, where I_DAC settles within 1.2 ns of start and its cascode
* still has about 0.17 V across it at the crossing. Stages B and C start from
* the stage before's outputs and trip at 0.70*vdd (the default of vtv).
* Stage A's window is about 1.4 ns at tt, against 0.8 ns for the others,
* because at slow its I_OUT current is still settling 0.6 ns into a pulse, and
* the gain follows the current at the end of the later pulse. Its outputs have
* 8.3 pF of common mode, so the longer window costs them about 40 mV.
xsta topp topn abp  abn  pre start  doneab chop trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vref vdda vss vtv trip=0.475 window=2.8u
xstb abp  abn  bcp  bcn  pre doneab donebc vss  trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vdda vdda vss vtv
xstc bcp  bcn  outp outn pre donebc donec  vss  trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off vdda vdda vss vtv

xdone done_o donec vdda vss sg13g2_buf_1

* Inter-stage nodes, one instance a side so that each mismatches alone. The
* nodes are 3 % (A out) and 2.6 % (B out) above the plan's ratio of 1.143,
* because stages B and C ramp near vdd, where their cascodes and detectors give
* them 3 % to 5 % less gain than stage A at the same ratio (chain run at tt).
* C out is 0.95 pF a side (25.05 um). Stage C is read settled, once the bank
* it writes has taken its charge, and with 1.06 pF it read 3.6 % below stage B
* at tt. 0.84 pF left its output cascodes too little headroom at 1.08 V and
* 85 C, where its leg currents then differed by 0.36 % at freeze (assembly runs).
xstage_ab_p  abp  vss cap_cmim w=75.17u l=75.17u
xstage_ab_n  abn  vss cap_cmim w=75.17u l=75.17u
xstage_bc_p  bcp  vss cap_cmim w=70.05u l=70.05u
xstage_bc_n  bcn  vss cap_cmim w=70.05u l=70.05u
xstage_out_p outp vss cap_cmim w=25.05u l=25.05u
xstage_out_n outn vss cap_cmim w=25.05u l=25.05u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimated at 0.15 fF/um for Metal2 to Metal4 at minimum width, with the
* route length beside each.
* top plates to the comparator, stage A and the bank, 100 um
cwire_top_p    topp  vss  15f
cwire_top_n    topn  vss  15f
* stage A to stage B, 150 um
cwire_ab_p     abp   vss  22f
cwire_ab_n     abn   vss  22f
* stage B to stage C, 150 um
cwire_bc_p     bcp   vss  22f
cwire_bc_n     bcn   vss  22f
* stage C to the bank, 100 um
cwire_out_p    outp  vss  15f
cwire_out_n    outn  vss  15f
* bias lines along the three stages, 400 um each
cwire_vbn      vbn        vss  60f
cwire_vbn_out  vbn_out    vss  60f
cwire_vsteer   vsteer     vss  60f
cwire_off      vsteer_off vss  60f
cwire_vbp      vbp   vss  60f
cwire_vbpc     vbpc  vss  60f

* ------------------------------------------------------------------------------
* Residue bank
* ------------------------------------------------------------------------------
xbank topp topn outp outn share1_l share2a_l share2b_l write1_l write2a_l write2b_l chop vdda vss residue_bank

.ends casvet_core
