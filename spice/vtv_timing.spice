* ==============================================================================
* vtv_timing.spice      Detectors, trip latches and gates of one V-T-V stage
* ==============================================================================

* ------------------------------------------------------------------------------
* Level detector
* ------------------------------------------------------------------------------
* A current-starved inverter is auto-zeroed while pre is high, with the coupling
* plate on vss and the step line on its own supply. Once armed, the plate
* follows one of the two inputs, chosen by chop, and the step line falls, so the
* inverter trips when that input falls to step_supply*Cstep/Ccouple, whatever
* the inverter threshold is at that corner. The plate switches carry no current.
.subckt vtv_detector straight cross tripped enable pre pre_b select select_b cross_on cross_on_b
+ arm_b step vbn vbp vbpc vdd vss side=3.3u

* plate switches and reset
* At 1.08 V and -40 C the PMOS is off near the 0.47 V trip, and a 1 um NMOS
* let the coupling plate lag the ramp, which raised stage A's gain by 4 %
* there. The 6 um NMOS brings that to under 3 %.
xplate_n      plate select     straight vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xplate_p      plate select_b   straight vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcross_n      plate cross_on   cross    vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xcross_p      plate cross_on_b cross    vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xplate_reset  plate arm_b      vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.27u pd=1.27u

* coupling and step capacitors, 24.6 fF and the trip fraction of it
xcouple       gate  plate  cap_cmim w=4u     l=4u
xstep         gate  step   cap_cmim w={side} l={side}

* auto-zero switch
xzero_n       gate  pre    out  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.27u pd=1.27u
xzero_p       gate  pre_b  out  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.27u pd=1.27u

* inverter starved to 25 uA, disabled once its latch is set
xhead         head   vbp    vdd    vdd sg13_lv_pmos w=20u  l=1u    ng=4  as=3.8p  ad=3.8p  ps=22u   pd=22u
xhead_cascode head_c vbpc   head   vdd sg13_lv_pmos w=20u  l=0.5u  ng=4  as=3.8p  ad=3.8p  ps=22u   pd=22u
xinv_p        out    gate   head_c vdd sg13_lv_pmos w=1u   l=0.25u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_n        out    gate   foot   vss sg13_lv_nmos w=0.5u l=0.25u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfoot         foot   vbn    foot_e vss sg13_lv_nmos w=14u  l=1u    ng=14 as=2.66p ad=2.66p ps=19.6u pd=19.6u
xfoot_enable  foot_e enable vss    vss sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

xbuffer       tripped out vdd vss sg13g2_buf_1
.ends vtv_detector

* ------------------------------------------------------------------------------
* Stage timing
* ------------------------------------------------------------------------------
* trip: V2T detector level as a fraction of step_supply
* window: channel length of the freeze delay, which sets the common window
.subckt vtv_timing inp inn pre start done chop dac_on_p dac_on_n out_on_p out_on_n
+ out_enable precharge_b vbn vbp vbpc step_supply vdd vss trip=0.70 window=1.8u

* ---- phase chain -------------------------------------------------------------
* The auto-zero opens on pre, the plates follow three gates later and the step
* lines fall a delay cell after that, once the plates have settled. The latches
* stay reset until the step, so no detector can set its latch while it is armed.
xchain_pre    precharge_b  pre          vdd vss sg13g2_inv_4
xchain_delay  pre_delayed  precharge_b  vdd vss sg13g2_inv_1
xchain_arm    arm          pre_delayed  vdd vss sg13g2_inv_1
xchain_arm_b  arm_b        arm          vdd vss sg13g2_inv_1
xchain_step_b step_b       arm          vdd vss sg13g2_dlygate4sd3_1

* The step line swings from step_supply, which sets the trip level. Stage A
* runs it from vref, so its level does not follow vdd, and the latches' NOR
* inputs still read its 1.0 V as high at 1.32 V.
xchain_step   step         step_b       step_supply vss sg13g2_inv_1

* ---- plate selection by chop ---------------------------------------------------
xchop_b       chop_b       chop             vdd vss sg13g2_inv_1
xselect       select       arm_b  chop      vdd vss sg13g2_nor2_1
xselect_b     select_b     select           vdd vss sg13g2_inv_1
xcross        cross_on     arm_b  chop_b    vdd vss sg13g2_nor2_1
xcross_b      cross_on_b   cross_on         vdd vss sg13g2_inv_1

* ---- V2T detectors -------------------------------------------------------------
* The step side solves 1.5 fF/um2 of area and 40 aF/um of edge for a ratio of
* trip against the 4 um coupling square. Sizing by area alone read 1.3 % high.
xdetect_p  inp inn tripped_p enable_p pre precharge_b select select_b cross_on cross_on_b
+          arm_b step vbn vbp vbpc vdd vss vtv_detector side={1u*(sqrt(0.00284 + 16.43*trip) - 0.0533)}
xdetect_n  inn inp tripped_n enable_n pre precharge_b select select_b cross_on cross_on_b
+          arm_b step vbn vbp vbpc vdd vss vtv_detector side={1u*(sqrt(0.00284 + 16.43*trip) - 0.0533)}

* ---- trip latches --------------------------------------------------------------
xlatch_set_p   latched_p   step      hold_p    vdd vss sg13g2_nor2_1
xlatch_hold_p  hold_p      tripped_p latched_p vdd vss sg13g2_nor2_1
xlatch_inv_p   enable_p    latched_p vdd vss sg13g2_inv_1
xlatch_set_n   latched_n   step      hold_n    vdd vss sg13g2_nor2_1
xlatch_hold_n  hold_n      tripped_n latched_n vdd vss sg13g2_nor2_1
xlatch_inv_n   enable_n    latched_n vdd vss sg13g2_inv_1

* ---- output pulses -----------------------------------------------------------
* The I_OUT legs start at the first trip and dump into vdd while they settle.
* Each side's pulse starts a matched delay after its own trip, and freeze ends
* both pulses a common window after the later one starts: with the default
* 1.8u, 0.82 ns at tt, 0.78 ns at fast and 0.96 ns at slow (between the out_on
* edges at half supply). The common window gives the later pulse its full
* width, so the output stays linear at small inputs, and the later leg's
* steering has settled by freeze at slow. It is no longer because stage C's
* output has only about 1.2 pF of common-mode capacitance: each 0.1 ns of
* window drops it by about 55 mV, and at ff, 1.08 V and 85 C its output
* cascodes keep only about 0.07 V beyond saturation at freeze. Stage A, whose
* outputs carry 8.3 pF of common mode, takes a longer window through window.
* long channels make the delays, 0.5u/4u and 1u/4u
xdelay_slow_n_p delayed_b_p latched_p vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_slow_p_p delayed_b_p latched_p vdd vdd sg13_lv_pmos w=1u   l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_p        delayed_p   delayed_b_p vdd vss sg13g2_inv_1
xdelay_slow_n_n delayed_b_n latched_n vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_slow_p_n delayed_b_n latched_n vdd vdd sg13_lv_pmos w=1u   l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_n        delayed_n   delayed_b_n vdd vss sg13g2_inv_1

* Gates that take both sides load each side by an amount that depends on the
* other side's state, which pulled the two pulse edges together by up to 4 ps
* (0.2 mV at stage A's input). Each side therefore feeds them through an
* inverter of its own, off the pulse path.
xfreeze_in_p   freeze_in_p delayed_p vdd vss sg13g2_inv_1
xfreeze_in_n   freeze_in_n delayed_n vdd vss sg13g2_inv_1
xfreeze_both   both        freeze_in_p freeze_in_n vdd vss sg13g2_nor2_1
* long channels make the window
xfreeze_slow_n freeze_b    both      vss vss sg13_lv_nmos w=0.5u l={window} ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfreeze_slow_p freeze_b    both      vdd vdd sg13_lv_pmos w=1u   l={window} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfreeze        freeze      freeze_b  vdd vss sg13g2_inv_2
xdone          done        freeze_b  vdd vss sg13g2_inv_2

* ---- switch gates --------------------------------------------------------------
xstart_b       start_b     start                 vdd vss sg13g2_inv_1
xdac_gate_p    dac_on_p    start_b    latched_p  vdd vss sg13g2_nor2_1
xdac_gate_n    dac_on_n    start_b    latched_n  vdd vss sg13g2_nor2_1
xpulse_b_p     pulse_b_p   delayed_p             vdd vss sg13g2_inv_1
xpulse_b_n     pulse_b_n   delayed_n             vdd vss sg13g2_inv_1
xout_gate_p    out_on_p    pulse_b_p  freeze     vdd vss sg13g2_nor2_2
xout_gate_n    out_on_n    pulse_b_n  freeze     vdd vss sg13g2_nor2_2
xfirst         none        enable_p   enable_n   vdd vss sg13g2_and2_1
* out_enable reaches the idle inverter and eight gate drivers across the core.
* From a nor2_1 its fall at freeze took about 0.5 ns at slow, while the output
* gates floated high and the legs kept running into the outputs, which cost
* stage C common mode. Through a buf_4 it falls in under 0.1 ns there.
xout_enable    out_enable_pre none    freeze     vdd vss sg13g2_nor2_1
xout_enable_buf out_enable out_enable_pre        vdd vss sg13g2_buf_4

.ends vtv_timing
