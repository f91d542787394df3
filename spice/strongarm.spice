* ==============================================================================
* strongarm.spice       StrongArm comparator with output latch
* ==============================================================================

.subckt strongarm inp inn clk outp outn vdd vss

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* Narrow tail limits the current, so the integration lasts about 0.1 ns and
* the input-referred noise stays near 0.36 mV rms at tt (.noise estimate).
xtail   tail  clk   vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=2.1u pd=2.1u
* L = 0.5 um lowers the threshold to about 0.39 V at ss and -40 C, which keeps
* 0.11 V of overdrive at 0.60 V and lets the pair work down to 0.45 V.  Each
* gate loads a top plate, and 10 um keeps that load near 12.5 fF in reset
* with 0.36 mV rms of noise at tt and 0.44 mV at fast. 12 um gave 15 fF, and
* 8 um reached 0.49 mV at fast.
xinp    dn    inp   tail  vss  sg13_lv_nmos w=10u  l=0.5u  ng=5 as=1.65p ad=1.65p ps=6.6u pd=6.6u
xinn    dp    inn   tail  vss  sg13_lv_nmos w=10u  l=0.5u  ng=5 as=1.65p ad=1.65p ps=6.6u pd=6.6u

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------
* 2 um devices regenerate in about 0.3 ns at tt with the inverter loads.
xlatn   latn  latp  dn    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
xlatp   latp  latn  dp    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
xldn    latn  latp  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
xldp    latp  latn  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* 1 um restores every node well inside the 2.5 ns reset phase.
xrln    latn  clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
xrlp    latp  clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
xrdn    dn    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
xrdp    dp    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Inverters isolate latn and latp from the NOR latch.  Both inverter outputs
* are low when an evaluation starts, so the load on the latch nodes does not
* depend on the last decision.
xbufn   setp  latn  vdd   vss  sg13g2_inv_1
xbufp   setn  latp  vdd   vss  sg13g2_inv_1
xsrp    outp  setn  outn  vdd  vss  sg13g2_nor2_1
xsrn    outn  setp  outp  vdd  vss  sg13g2_nor2_1

.ends strongarm
