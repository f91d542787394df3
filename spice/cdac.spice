* ==============================================================================
* cdac.spice            One side of the split binary capacitor DAC
* ==============================================================================

.subckt cdac top ctl_a6 ctl_a5 ctl_a4 ctl_a3 ctl_a2 ctl_a1 ctl_a0
+            ctl_b6 ctl_b5 ctl_b4 ctl_b3 ctl_b2 ctl_b1 ctl_b0 ctl_r vref vdd vss

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------
* Sides above one unit are widened so that the 40 aF/um perimeter term keeps
* every half at exactly 2^k units.
xca6    top   ba6    cap_cmim w=39.57u  l=39.57u
xcb6    top   bb6    cap_cmim w=39.57u  l=39.57u
xca5    top   ba5    cap_cmim w=27.965u l=27.965u
xcb5    top   bb5    cap_cmim w=27.965u l=27.965u
xca4    top   ba4    cap_cmim w=19.76u  l=19.76u
xcb4    top   bb4    cap_cmim w=19.76u  l=19.76u
xca3    top   ba3    cap_cmim w=13.955u l=13.955u
xcb3    top   bb3    cap_cmim w=13.955u l=13.955u
xca2    top   ba2    cap_cmim w=9.855u  l=9.855u
xcb2    top   bb2    cap_cmim w=9.855u  l=9.855u
xca1    top   ba1    cap_cmim w=6.95u   l=6.95u
xcb1    top   bb1    cap_cmim w=6.95u   l=6.95u
xca0    top   ba0    cap_cmim w=4.9u    l=4.9u
xcb0    top   bb0    cap_cmim w=4.9u    l=4.9u
xcr     top   br     cap_cmim w=4.9u    l=4.9u

* top-plate routing on TopMetal1 across the array, 270 um
cwire   top   vss    40f

* ------------------------------------------------------------------------------
* Bottom-plate drivers
* ------------------------------------------------------------------------------
* The first inverter is a kit cell on vdd, so the logic can drive the array
* directly, and the second runs on vref, so control high puts the bottom plate
* at vref.  Each last stage sets a time constant near 0.2 ns
* on its half (under 0.26 ns, which settles 1 V to 0.1 LSB in 2 ns), with the
* PMOS four times the NMOS because it sees only 1.0 V of gate drive.
* Bits 6 and 5 are three times that wide and bit 4 twice. The sampled charge
* flows through their drivers as well as the sampling switch, and at the old
* width the largest bottom plates dipped 0.29 V at the reset and held 0.13 mV
* of error at the end of the 7.5 ns window at slow.

* bit 6
xia6    na6   ctl_a6 vdd   vss  sg13g2_inv_2
xdna6   ba6   na6    vss   vss  sg13_lv_nmos w=24u   l=0.13u ng=12 as=4.8p ad=3.6p ps=21.4u pd=15.6u
xdpa6   ba6   na6    vref  vref sg13_lv_pmos w=96u   l=0.13u ng=48 as=15p ad=14.4p ps=65.2u pd=62.4u
xib6    nb6   ctl_b6 vdd   vss  sg13g2_inv_2
xdnb6   bb6   nb6    vss   vss  sg13_lv_nmos w=24u   l=0.13u ng=12 as=4.8p ad=3.6p ps=21.4u pd=15.6u
xdpb6   bb6   nb6    vref  vref sg13_lv_pmos w=96u   l=0.13u ng=48 as=15p ad=14.4p ps=65.2u pd=62.4u

* bit 5
xia5    na5   ctl_a5 vdd   vss  sg13g2_inv_4
xdna5   ba5   na5    vss   vss  sg13_lv_nmos w=18u   l=0.13u ng=12 as=3.6p ad=2.7p ps=17.4u pd=12.6u
xdpa5   ba5   na5    vref  vref sg13_lv_pmos w=60u   l=0.13u ng=30 as=9.6p ad=9p ps=41.6u pd=39u
xib5    nb5   ctl_b5 vdd   vss  sg13g2_inv_4
xdnb5   bb5   nb5    vss   vss  sg13_lv_nmos w=18u   l=0.13u ng=12 as=3.6p ad=2.7p ps=17.4u pd=12.6u
xdpb5   bb5   nb5    vref  vref sg13_lv_pmos w=60u   l=0.13u ng=30 as=9.6p ad=9p ps=41.6u pd=39u

* bit 4
xia4    na4   ctl_a4 vdd   vss  sg13g2_inv_2
xdna4   ba4   na4    vss   vss  sg13_lv_nmos w=6u    l=0.13u ng=2  as=1.35p ad=0.9p ps=6.3u pd=4.2u
xdpa4   ba4   na4    vref  vref sg13_lv_pmos w=20u   l=0.13u ng=8  as=3.9p ad=3p ps=17.6u pd=12.4u
xib4    nb4   ctl_b4 vdd   vss  sg13g2_inv_2
xdnb4   bb4   nb4    vss   vss  sg13_lv_nmos w=6u    l=0.13u ng=2  as=1.35p ad=0.9p ps=6.3u pd=4.2u
xdpb4   bb4   nb4    vref  vref sg13_lv_pmos w=20u   l=0.13u ng=8  as=3.9p ad=3p ps=17.6u pd=12.4u

* bit 3
xia3    na3   ctl_a3 vdd   vss  sg13g2_inv_1
xdna3   ba3   na3    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.45p ad=0.45p ps=2.1u pd=2.1u
xdpa3   ba3   na3    vref  vref sg13_lv_pmos w=5u    l=0.13u ng=2  as=1.5p ad=0.75p ps=6.2u pd=3.1u
xib3    nb3   ctl_b3 vdd   vss  sg13g2_inv_1
xdnb3   bb3   nb3    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.45p ad=0.45p ps=2.1u pd=2.1u
xdpb3   bb3   nb3    vref  vref sg13_lv_pmos w=5u    l=0.13u ng=2  as=1.5p ad=0.75p ps=6.2u pd=3.1u

* bit 2
xia2    na2   ctl_a2 vdd   vss  sg13g2_inv_1
xdna2   ba2   na2    vss   vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  as=0.24p ad=0.24p ps=1.4u pd=1.4u
xdpa2   ba2   na2    vref  vref sg13_lv_pmos w=2.5u  l=0.13u ng=1  as=0.75p ad=0.75p ps=3.1u pd=3.1u
xib2    nb2   ctl_b2 vdd   vss  sg13g2_inv_1
xdnb2   bb2   nb2    vss   vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  as=0.24p ad=0.24p ps=1.4u pd=1.4u
xdpb2   bb2   nb2    vref  vref sg13_lv_pmos w=2.5u  l=0.13u ng=1  as=0.75p ad=0.75p ps=3.1u pd=3.1u

* bit 1
xia1    na1   ctl_a1 vdd   vss  sg13g2_inv_1
xdna1   ba1   na1    vss   vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1  as=0.12p ad=0.12p ps=1u pd=1u
xdpa1   ba1   na1    vref  vref sg13_lv_pmos w=1.2u  l=0.13u ng=1  as=0.36p ad=0.36p ps=1.8u pd=1.8u
xib1    nb1   ctl_b1 vdd   vss  sg13g2_inv_1
xdnb1   bb1   nb1    vss   vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1  as=0.12p ad=0.12p ps=1u pd=1u
xdpb1   bb1   nb1    vref  vref sg13_lv_pmos w=1.2u  l=0.13u ng=1  as=0.36p ad=0.36p ps=1.8u pd=1.8u

* bit 0
xia0    na0   ctl_a0 vdd   vss  sg13g2_inv_1
xdna0   ba0   na0    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p ad=0.09p ps=0.9u pd=0.9u
xdpa0   ba0   na0    vref  vref sg13_lv_pmos w=0.8u  l=0.13u ng=1  as=0.24p ad=0.24p ps=1.4u pd=1.4u
xib0    nb0   ctl_b0 vdd   vss  sg13g2_inv_1
xdnb0   bb0   nb0    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p ad=0.09p ps=0.9u pd=0.9u
xdpb0   bb0   nb0    vref  vref sg13_lv_pmos w=0.8u  l=0.13u ng=1  as=0.24p ad=0.24p ps=1.4u pd=1.4u

* residue unit
xir     nr    ctl_r  vdd   vss  sg13g2_inv_1
xdnr    br    nr     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p ad=0.09p ps=0.9u pd=0.9u
xdpr    br    nr     vref  vref sg13_lv_pmos w=0.8u  l=0.13u ng=1  as=0.24p ad=0.24p ps=1.4u pd=1.4u

.ends cdac
