* ==============================================================================
* residue_bank.spice    Floating residue capacitors with share and write switches
* ==============================================================================

.subckt residue_bank topp topn outp outn share1 share2a share2b write1 write2a
+ write2b chop vdd vss

* ------------------------------------------------------------------------------
* Floating capacitors
* ------------------------------------------------------------------------------
* Every capacitor is two halves of opposite orientation, so the plates carry
* equal parasitics. 24.17u square is 0.880 pF and 17.07u square is 0.440 pF
* at 1.5 fF/um2 plus 40 aF/um of edge.
xc1_half_a              c1x                 c1y                 cap_cmim w=24.17u l=24.17u
xc1_half_b              c1y                 c1x                 cap_cmim w=24.17u l=24.17u
xc2a_half_a             c2ax                c2ay                cap_cmim w=17.07u l=17.07u
xc2a_half_b             c2ay                c2ax                cap_cmim w=17.07u l=17.07u
xc2b_half_a             c2bx                c2by                cap_cmim w=17.07u l=17.07u
xc2b_half_b             c2by                c2bx                cap_cmim w=17.07u l=17.07u

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* share enables, inverted first then restored
xshare1_b               share1_b            share1              vdd                 vss                 sg13g2_inv_4
xshare1_on              share1_on           share1_b            vdd                 vss                 sg13g2_inv_4
xshare2a_b              share2a_b           share2a             vdd                 vss                 sg13g2_inv_2
xshare2a_on             share2a_on          share2a_b           vdd                 vss                 sg13g2_inv_2
xshare2b_b              share2b_b           share2b             vdd                 vss                 sg13g2_inv_2
xshare2b_on             share2b_on          share2b_b           vdd                 vss                 sg13g2_inv_2

* write chopper decode
xchop_b                 chop_b              chop                vdd                 vss                 sg13g2_inv_1
xwrite1_straight_b      write1_straight_b   write1              chop_b              vdd                 vss                 sg13g2_nand2_2
xwrite1_cross_b         write1_cross_b      write1              chop                vdd                 vss                 sg13g2_nand2_2
xwrite2a_straight_b     write2a_straight_b  write2a             chop_b              vdd                 vss                 sg13g2_nand2_2
xwrite2a_cross_b        write2a_cross_b     write2a             chop                vdd                 vss                 sg13g2_nand2_2
xwrite2b_straight_b     write2b_straight_b  write2b             chop_b              vdd                 vss                 sg13g2_nand2_2
xwrite2b_cross_b        write2b_cross_b     write2b             chop                vdd                 vss                 sg13g2_nand2_2
xwrite1_straight        write1_straight     write1_straight_b   vdd                 vss                 sg13g2_inv_4
xwrite1_cross           write1_cross        write1_cross_b      vdd                 vss                 sg13g2_inv_4
xwrite2a_straight       write2a_straight    write2a_straight_b  vdd                 vss                 sg13g2_inv_4
xwrite2a_cross          write2a_cross       write2a_cross_b     vdd                 vss                 sg13g2_inv_4
xwrite2b_straight       write2b_straight    write2b_straight_b  vdd                 vss                 sg13g2_inv_4
xwrite2b_cross          write2b_cross       write2b_cross_b     vdd                 vss                 sg13g2_inv_4

* ------------------------------------------------------------------------------
* Share switches
* ------------------------------------------------------------------------------
* The top-plate side is the shared middle diffusion of two fingers to keep
* the three gates on each top plate near 35 fF together. The same devices on
* both plates see the same edges, so release charge lands as common mode.
* 16u pairs give about 400 ohm at 0.65 V (tt), 8u pairs twice that.
xshare1_x_n             topp                share1_on           c1x                 vss                 sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u
xshare1_x_p             topp                share1_b            c1x                 vdd                 sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u
xshare1_y_n             topn                share1_on           c1y                 vss                 sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u
xshare1_y_p             topn                share1_b            c1y                 vdd                 sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u

* C2 is shared reversed (X to topn) for the -z^-2 tap
xshare2a_x_n            topn                share2a_on          c2ax                vss                 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2a_x_p            topn                share2a_b           c2ax                vdd                 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2a_y_n            topp                share2a_on          c2ay                vss                 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2a_y_p            topp                share2a_b           c2ay                vdd                 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2b_x_n            topn                share2b_on          c2bx                vss                 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2b_x_p            topn                share2b_b           c2bx                vdd                 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2b_y_n            topp                share2b_on          c2by                vss                 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u
xshare2b_y_p            topp                share2b_b           c2by                vdd                 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u

* ------------------------------------------------------------------------------
* Write switches
* ------------------------------------------------------------------------------
* 20u pairs (about 300 ohm worst case at tt) keep the lag of the plates
* behind stage C's output small while its T2V current flows. Four fingers
* with outp/outn on the inner drains.
* chop low: X to outp, Y to outn
xwrite1_x_straight_n    outp                write1_straight     c1x                 vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite1_x_straight_p    outp                write1_straight_b   c1x                 vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite1_y_straight_n    outn                write1_straight     c1y                 vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite1_y_straight_p    outn                write1_straight_b   c1y                 vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_x_straight_n   outp                write2a_straight    c2ax                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_x_straight_p   outp                write2a_straight_b  c2ax                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_y_straight_n   outn                write2a_straight    c2ay                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_y_straight_p   outn                write2a_straight_b  c2ay                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_x_straight_n   outp                write2b_straight    c2bx                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_x_straight_p   outp                write2b_straight_b  c2bx                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_y_straight_n   outn                write2b_straight    c2by                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_y_straight_p   outn                write2b_straight_b  c2by                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u

* chop high: X to outn, Y to outp
xwrite1_x_cross_n       outn                write1_cross        c1x                 vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite1_x_cross_p       outn                write1_cross_b      c1x                 vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite1_y_cross_n       outp                write1_cross        c1y                 vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite1_y_cross_p       outp                write1_cross_b      c1y                 vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_x_cross_n      outn                write2a_cross       c2ax                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_x_cross_p      outn                write2a_cross_b     c2ax                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_y_cross_n      outp                write2a_cross       c2ay                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2a_y_cross_p      outp                write2a_cross_b     c2ay                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_x_cross_n      outn                write2b_cross       c2bx                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_x_cross_p      outn                write2b_cross_b     c2bx                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_y_cross_n      outp                write2b_cross       c2by                vss                 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u
xwrite2b_y_cross_p      outp                write2b_cross_b     c2by                vdd                 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p pd=21.52u as=5.3p ps=32.12u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimated at 0.15 fF/um, with the route length beside each. The bank sits
* against the CDAC, so its top-plate and output routes are short.
* plates to their switches, 30 um
cwire_c1x               c1x                 vss                 5f
cwire_c1y               c1y                 vss                 5f
cwire_c2ax              c2ax                vss                 5f
cwire_c2ay              c2ay                vss                 5f
cwire_c2bx              c2bx                vss                 5f
cwire_c2by              c2by                vss                 5f

.ends residue_bank
