* ==============================================================================
* vtv_bias.spice        Cascoded mirror bias for the V-T-V stages
* ==============================================================================

.subckt vtv_bias ibias vbn vbn_out vbc vbp vbpc vsteer vsteer_off vdd vss

* ------------------------------------------------------------------------------
* Input diode, 10 uA from the board
* ------------------------------------------------------------------------------
* Every other leg is mirrored from this diode, with no path back to it, so the
* bias has no second operating point and needs no start-up circuit.
xinput      ibias ibias vss vss sg13_lv_nmos w=4u    l=1u   ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* ------------------------------------------------------------------------------
* PMOS gate lines, 2.5 uA each
* ------------------------------------------------------------------------------
xvbp_sink   vbp  ibias vss vss sg13_lv_nmos w=1u    l=1u   ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* same size as the detector header, which mirrors it 1:1
xvbp_diode  vbp  vbp   vdd vdd sg13_lv_pmos w=2u    l=1u   ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

xvbpc_sink  vbpc ibias vss vss sg13_lv_nmos w=1u    l=1u   ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* a quarter of the header width, so vbpc sits about one overdrive below vbp
xvbpc_diode vbpc vbpc  vdd vdd sg13_lv_pmos w=0.5u  l=1u   ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* ------------------------------------------------------------------------------
* Cascode gate line, 10 uA
* ------------------------------------------------------------------------------
* Only the vbn leg's cascode hangs on this line now, since the stages' cascode
* gates run from vsteer, so its 10 uA could be cut.
xvbc_source vbc  vbp   vdd vdd sg13_lv_pmos w=8u    l=1u   ng=4 as=1.5p ad=1.4p ps=11u pd=10u
* mirror-finger diode under a cascode diode, so vbc tracks the mirror Vgs and
* leaves about 0.2 V across the stage mirrors
xvbc_diode  vbc  vbc   vbc_low vss sg13_lv_nmos w=4u l=0.5u ng=4 as=0.75p ad=0.7p ps=6u pd=5.5u
xvbc_low    vbc_low vbc_low vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.75p ad=0.7p ps=6u pd=5.5u

* ------------------------------------------------------------------------------
* Mirror gate line, 14.4 uA into a cascoded diode
* ------------------------------------------------------------------------------
* The line runs at eight times the finger current. Its cascode waits for vbc,
* so it settles to 1 mV about 2.8 us after power-up. In the converter at tt it
* steps up by about 3 mV when a stage's I_DAC legs turn on and by 3 mV more
* while its I_OUT legs run.
xvbn_source vbn  vbp   vdd vdd sg13_lv_pmos w=11.52u l=1u  ng=8 as=2.2p ad=2.0p ps=17u pd=15u
* Fingers of the stage mirrors. Every mirror leg uses 1 um fingers because
* the kit's narrow-width effect moves a 2.8 um finger by 45 % against a 10 um
* finger, so only equal fingers give exact ratios.
xvbn_cascode vbn vbc   vbn_drain vss sg13_lv_nmos w=1.6u l=0.5u ng=8 as=0.3p ad=0.27p ps=6.4u pd=5.6u
xvbn_mirror vbn_drain vbn vss vss sg13_lv_nmos w=8u   l=1u   ng=8 as=1.5p ad=1.4p ps=12u pd=11u

* ------------------------------------------------------------------------------
* I_OUT mirror gate line
* ------------------------------------------------------------------------------
* vbn through a 300 ns filter (10 kohm, the line's 30 pF of gates and
* decoupling), so it sits exactly at vbn but the I_DAC legs' switching does not
* reach it within a stage. A diode leg of its own put a second reference's
* mismatch into the current ratio, 2.1 % of gain sigma against 0.8 %.
xfilter_out    vbn        vbn_out    vss rhigh w=0.5u l=3.6u

* ------------------------------------------------------------------------------
* Steering rail and its off level
* ------------------------------------------------------------------------------
* vsteer is the cascodes' on level: a cascode diode on a diode at seven times
* the mirror finger density, on a 24 uA leg of its own. The steered gates draw
* 5 uA to 8 uA from it on average, which lowers it by 45 mV to 70 mV, and the
* diode's excess Vgs makes up for that. At freeze the I_OUT mirrors keep only
* 0.06 V beyond V_DSAT at fast, where V_DSAT is largest, and 0.13 V at slow.
xvsteer_source vsteer     vbp        vdd vdd sg13_lv_pmos w=19.2u l=1u  ng=8 as=3.6p  ad=3.4p  ps=25u  pd=24u
xvsteer_diode  vsteer     vsteer     vsteer_low vss sg13_lv_nmos w=3u    l=0.15u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xvsteer_low    vsteer_low vsteer_low vss        vss sg13_lv_nmos w=2u    l=1u    ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* The off level sits at the mirror node's level, so an off cascode has no
* gate-source voltage at any corner.
xoff_source    vsteer_off vbp        vdd vdd sg13_lv_pmos w=4u  l=1u    ng=2 as=0.76p ad=0.76p ps=5.5u pd=5.5u
xoff_diode     vsteer_off vsteer_off vss vss sg13_lv_nmos w=3u  l=1u    ng=3 as=0.57p ad=0.57p ps=4.1u pd=4.1u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* The gated legs of three stages kick vbn, vbn_out and the steering rails
* through their gate overlap, and these lines recover only over tens of ns.
xdecouple_vbn  vbn  vss  cap_cmim w=30u l=30u
xdecouple_vbc  vbc  vss  cap_cmim w=30u l=30u
xdecouple_out  vbn_out    vss  cap_cmim w=30u l=30u
xdecouple_rail vsteer     vss  cap_cmim w=30u l=30u
xdecouple_off  vsteer_off vss  cap_cmim w=30u l=30u
xdecouple_vbp  vdd  vbp  cap_cmim w=10u l=10u
xdecouple_vbpc vdd  vbpc cap_cmim w=10u l=10u

.ends vtv_bias
