* ==============================================================================
* vtv_core.spice        Matched current legs of one V-T-V stage
* ==============================================================================

* ------------------------------------------------------------------------------
* Cascode gate driver
* ------------------------------------------------------------------------------
* NOR2 that swings a cascode gate between vss and a rail. The PMOS stack runs
* from the rail, so the gate reaches exactly the rail when the leg is on.
.subckt vtv_gate_nor out a b rail vss
xpull_a   mid  a   rail rail sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xpull_b   out  b   mid  rail sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xdown_a   out  a   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown_b   out  b   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vtv_gate_nor

* ------------------------------------------------------------------------------
* Stage core
* ------------------------------------------------------------------------------
.subckt vtv_core inp inn outp outn dac_on_p dac_on_n out_on_p out_on_n out_enable
+ precharge_b chop trim2 trim1 trim0 vbn vbn_out vsteer vsteer_off vdd vss

* ---- control inverters -------------------------------------------------------
xinv_dac_p_n  dac_off_p  dac_on_p   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_dac_p_p  dac_off_p  dac_on_p   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_dac_n_n  dac_off_n  dac_on_n   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_dac_n_p  dac_off_n  dac_on_n   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_chop_n   chop_b     chop       vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_chop_p   chop_b     chop       vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* idle drives eight gate-driver inputs, and a slow edge on it delayed the
* legs' start on the drawn core, so it is four times the others
xinv_idle_n   idle       out_enable vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_idle_p   idle       out_enable vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u

* ---- I_DAC, 420 uA per side ----------------------------------------------------
* Each leg has a cascode to either input and is steered by chop and gated by
* dac_on through the cascode gates alone, so no switch sits between an input
* and its current source.
* 214 fingers of 1 um give about 420 uA at tt, and their area holds the gain's
* sigma near 0.5 %.
xdac_mirror_p      dac_mirror_p vbn          vss          vss sg13_lv_nmos w=214u l=1u   ng=214 as=41p  ad=41p  ps=300u  pd=300u
xdac_mirror_n      dac_mirror_n vbn          vss          vss sg13_lv_nmos w=214u l=1u   ng=214 as=41p  ad=41p  ps=300u  pd=300u
* I_DAC and I_OUT cascodes have equal 3.5 um fingers at equal current density
* and their gates reach the same rail, so both mirrors sit at about the same
* drain voltage at every corner. The mirrors' output conductance moves their
* current by about 1 % for 10 mV.
xdac_cascode_pp    inp          dac_gate_pp  dac_mirror_p vss sg13_lv_nmos w=14u  l=0.15u ng=4  as=2.66p ad=2.66p ps=17u pd=17u
xdac_cascode_pn    inn          dac_gate_pn  dac_mirror_p vss sg13_lv_nmos w=14u  l=0.15u ng=4  as=2.66p ad=2.66p ps=17u pd=17u
xdac_cascode_nn    inn          dac_gate_nn  dac_mirror_n vss sg13_lv_nmos w=14u  l=0.15u ng=4  as=2.66p ad=2.66p ps=17u pd=17u
xdac_cascode_np    inp          dac_gate_np  dac_mirror_n vss sg13_lv_nmos w=14u  l=0.15u ng=4  as=2.66p ad=2.66p ps=17u pd=17u

xgate_pp  dac_gate_pp  dac_off_p chop   vsteer_dac vss vtv_gate_nor
xgate_pn  dac_gate_pn  dac_off_p chop_b vsteer_dac vss vtv_gate_nor
xgate_nn  dac_gate_nn  dac_off_n chop   vsteer_dac vss vtv_gate_nor
xgate_np  dac_gate_np  dac_off_n chop_b vsteer_dac vss vtv_gate_nor

* The I_DAC gates reach vsteer through an 18 ns filter (5 kohm, 3.7 pF), so
* the I_OUT gates' turn-on at the first trip does not move the later I_DAC
* leg while its detector is still deciding. Their 1 uA average draw drops 5 mV
* across the resistor.
xfilter_vsteer     vsteer       vsteer_dac      vss          rhigh        w=0.5u l=1.8u

* ---- I_OUT, 1.75*I_DAC*(0.93 + 0.02*code) per side -----------------------------
* Mirrors are 1 um fingers of the bias replica: I_DAC 214, I_OUT base 326 and
* trim legs of 7, 14 and 28, so one code step is 2.0 % of the mid-code current.
* The I_OUT mirrors sit on vbn_out, a gate line of their own, because both
* I_DAC legs switching off at the trips pulled a shared line down by about
* 5 mV, and the I_OUT current with it, inside the window that sets the gain.
xout_mirror_p      out_mirror_p  vbn_out  vss            vss sg13_lv_nmos w=326u l=1u    ng=326 as=62p   ad=62p   ps=456u  pd=456u
xout_mirror_n      out_mirror_n  vbn_out  vss            vss sg13_lv_nmos w=326u l=1u    ng=326 as=62p   ad=62p   ps=456u  pd=456u

* trim legs join the mirror node through static switches scaled with the leg,
* so that every leg drops the same few mV
xtrim0_mirror_p    trim0_mirror_p vbn_out  vss            vss sg13_lv_nmos w=7u   l=1u    ng=7   as=1.33p ad=1.33p ps=9.8u  pd=9.8u
xtrim0_switch_p    out_mirror_p  trim0    trim0_mirror_p  vss sg13_lv_nmos w=1u   l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrim1_mirror_p    trim1_mirror_p vbn_out  vss            vss sg13_lv_nmos w=14u  l=1u    ng=14  as=2.66p ad=2.66p ps=19.6u pd=19.6u
xtrim1_switch_p    out_mirror_p  trim1    trim1_mirror_p  vss sg13_lv_nmos w=2u   l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrim2_mirror_p    trim2_mirror_p vbn_out  vss            vss sg13_lv_nmos w=28u  l=1u    ng=28  as=5.32p ad=5.32p ps=39.2u pd=39.2u
xtrim2_switch_p    out_mirror_p  trim2    trim2_mirror_p  vss sg13_lv_nmos w=4u   l=0.13u ng=2   as=0.76p ad=1.36p ps=5.52u pd=9.36u
xtrim0_mirror_n    trim0_mirror_n vbn_out  vss            vss sg13_lv_nmos w=7u   l=1u    ng=7   as=1.33p ad=1.33p ps=9.8u  pd=9.8u
xtrim0_switch_n    out_mirror_n  trim0    trim0_mirror_n  vss sg13_lv_nmos w=1u   l=0.13u ng=1   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrim1_mirror_n    trim1_mirror_n vbn_out  vss            vss sg13_lv_nmos w=14u  l=1u    ng=14  as=2.66p ad=2.66p ps=19.6u pd=19.6u
xtrim1_switch_n    out_mirror_n  trim1    trim1_mirror_n  vss sg13_lv_nmos w=2u   l=0.13u ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrim2_mirror_n    trim2_mirror_n vbn_out  vss            vss sg13_lv_nmos w=28u  l=1u    ng=28  as=5.32p ad=5.32p ps=39.2u pd=39.2u
xtrim2_switch_n    out_mirror_n  trim2    trim2_mirror_n  vss sg13_lv_nmos w=4u   l=0.13u ng=2   as=0.76p ad=1.36p ps=5.52u pd=9.36u

* ---- row-end dummies -----------------------------------------------------------
* Every row of the drawn mirror array ends in a shorted dummy finger. The two
* beside trim leg 0's odd seventh finger sit on that leg's drain.
xdummy_mirror      vss           vss           vss           vss sg13_lv_nmos w=26u l=1u ng=26 as=4.94p ad=8.84p ps=35.88u pd=69.68u
xdummy_trim0_p     trim0_mirror_p trim0_mirror_p trim0_mirror_p vss sg13_lv_nmos w=1u  l=1u ng=1  as=0.19p ad=0.34p ps=1.38u  pd=2.68u
xdummy_trim0_n     trim0_mirror_n trim0_mirror_n trim0_mirror_n vss sg13_lv_nmos w=1u  l=1u ng=1  as=0.19p ad=0.34p ps=1.38u  pd=2.68u

* ---- steering cascodes ---------------------------------------------------------
* Each leg has two equal cascodes on its mirror node, one to its output and one
* to vdd, and is steered by their gates alone. No switch sits between the
* current source and the output, and the mirror node stays put at a steering.
* Seven fingers against I_DAC's four, 1.75 times its current.
xout_cascode_p     outp          out_gate_p   out_mirror_p vss sg13_lv_nmos w=24.5u l=0.15u ng=7 as=4.66p ad=4.66p ps=31.7u pd=31.7u
xdump_cascode_p    vdd           dump_gate_p  out_mirror_p vss sg13_lv_nmos w=24.5u l=0.15u ng=7 as=4.66p ad=4.66p ps=31.7u pd=31.7u
xout_cascode_n     outn          out_gate_n   out_mirror_n vss sg13_lv_nmos w=24.5u l=0.15u ng=7 as=4.66p ad=4.66p ps=31.7u pd=31.7u
xdump_cascode_n    vdd           dump_gate_n  out_mirror_n vss sg13_lv_nmos w=24.5u l=0.15u ng=7 as=4.66p ad=4.66p ps=31.7u pd=31.7u

* ---- steering gate drivers -----------------------------------------------------
* A running leg's output gate swings between vsteer and vsteer_off, which sits
* at the mirror node's level, so the off output cascode has no gate-source
* voltage at any corner for about two thirds of a full swing's charge. Its dump
* gate swings between vsteer and vss. An idle leg has both gates at vss.
xinv_out_p_n       out_on_b_p    out_on_p     vss           vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_out_p_p       out_on_b_p    out_on_p     vdd           vdd    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_out_n_n       out_on_b_n    out_on_n     vss           vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_out_n_p       out_on_b_n    out_on_n     vdd           vdd    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The dump gate falls one inverter after the output gate starts to rise, so
* the output cascode is on before the dump cascode turns off: with both off
* for a moment the mirror node dipped, and the output current took longer than
* the window to settle. The inverter is as small as the output gate's: a
* 2u/4u one let the dump turn off about 50 ps before the output turned on at
* fast.
xinv_dump_p_n      out_on_d_p    out_on_b_p   vss           vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_dump_p_p      out_on_d_p    out_on_b_p   vdd           vdd    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_dump_n_n      out_on_d_n    out_on_b_n   vss           vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_dump_n_p      out_on_d_n    out_on_b_n   vdd           vdd    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output gates
xout_up_p          out_gate_p    out_on_b_p   rail_p        vsteer sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xout_off_p         out_gate_p    out_on_b_p   out_off_mid_p vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xout_run_p         out_off_mid_p out_enable   vsteer_off    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xout_idle_p        out_gate_p    idle         vss           vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_up_n          out_gate_n    out_on_b_n   rail_n        vsteer sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xout_off_n         out_gate_n    out_on_b_n   out_off_mid_n vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xout_run_n         out_off_mid_n out_enable   vsteer_off    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xout_idle_n        out_gate_n    idle         vss           vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dump gates, with out_on on the PMOS at the rail so that its edge does not
* couple into the gate line. The pull-down takes the dump gate to vss: pulling
* to vsteer_off, which sits about a threshold above vss, it had about 0.1 V of
* overdrive at slow, the dump gate took about 0.45 ns to fall, and the later
* leg was still being steered at freeze.
xdump_up_a_p       dump_gate_p   idle         dump_mid_p    vsteer sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xdump_up_b_p       dump_mid_p    out_on_p     rail_p        vsteer sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xdump_off_p        dump_gate_p   out_on_d_p   vss           vss    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_idle_p       dump_gate_p   idle         vss           vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump_up_a_n       dump_gate_n   idle         dump_mid_n    vsteer sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xdump_up_b_n       dump_mid_n    out_on_n     rail_n        vsteer sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=7.52u pd=7.52u
xdump_off_n        dump_gate_n   out_on_d_n   vss           vss    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdump_idle_n       dump_gate_n   idle         vss           vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Each side's drivers run from a rail of its own behind a 3.4 ns filter
* (2.5 kohm, 1.35 pF), so one side's turn-on does not dip the other side's
* gates while both pulses start.
xrail_filter_p     vsteer       rail_p       vss          rhigh        w=0.5u l=0.9u
xrail_filter_n     vsteer       rail_n       vss          rhigh        w=0.5u l=0.9u
xrail_cap_p        rail_p       vss          cap_cmim     w=30u l=30u
xrail_cap_n        rail_n       vss          cap_cmim     w=30u l=30u

* ---- precharge -----------------------------------------------------------------
* 40u/0.13u settles a 0.4 V drop on 8.34 pF within the 5 ns of pre
xprecharge_p       outp         precharge_b  vdd          vdd sg13_lv_pmos w=40u  l=0.13u ng=8   as=7.6p  ad=7.6p  ps=43u   pd=43u
xprecharge_n       outn         precharge_b  vdd          vdd sg13_lv_pmos w=40u  l=0.13u ng=8   as=7.6p  ad=7.6p  ps=43u   pd=43u

* ---- local decoupling ----------------------------------------------------------
xdecouple_vbn      vbn          vss          cap_cmim     w=50u l=50u
xdecouple_vbn_out  vbn_out      vss          cap_cmim     w=50u l=50u
xdecouple_vsteer_dac  vsteer_dac      vss          cap_cmim     w=50u l=50u
xdecouple_vsteer   vsteer       vss          cap_cmim     w=40u l=40u
xdecouple_off      vsteer_off   vss          cap_cmim     w=40u l=40u

.ends vtv_core
