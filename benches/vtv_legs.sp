V-T-V core I_OUT leg currents at every trim code

* ==============================================================================
* vtv_legs.sp           DC weights of the drawn core's I_OUT trim legs
* ==============================================================================
* Eight cores, one at each trim code, run with both I_OUT legs steered into
* their outputs, which sources hold at 0.8*vdd. benches/vtv_legs.py reads the
* sixteen leg currents from the log and prints how far each code step lies from
* the mean step. The bias lines are stand-ins for vtv_bias's legs: the mirror
* line's diode at its 14.4 uA, the steering rail's two diodes at their 24 uA
* and the off level's diode. Their levels move every leg alike, so they leave
* the steps' ratios in place.

.option klu reltol=1e-5 rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies and bias lines
* ------------------------------------------------------------------------------
vvdd    vdd   0  {vdd}
vhigh   high  0  {vdd}
vlow    low   0  0
vout    vout  0  {0.8*vdd}
.nodeset v(vbn)=0.35 v(vsteer)=1.0 v(vsteer_off)=0.45

imirror vdd   vbn   14.4u
xmirror vbn   vbn   0     0    sg13_lv_nmos w=8u l=1u    ng=8 as=1.5p  ad=1.4p  ps=12u   pd=11u

isteer  vdd   vsteer 24u
xsteer  vsteer vsteer steer_low 0 sg13_lv_nmos w=3u l=0.15u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsteer_low steer_low steer_low 0 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u

ioff    vdd   vsteer_off 5u
xoff    vsteer_off vsteer_off 0 0 sg13_lv_nmos w=3u l=1u  ng=3 as=0.57p ad=0.57p ps=4.1u  pd=4.1u

* ------------------------------------------------------------------------------
* One core a code, legs steered into the held outputs
* ------------------------------------------------------------------------------
* ports: inp inn outp outn dac_on_p dac_on_n out_on_p out_on_n out_enable
*        precharge_b chop trim2 trim1 trim0 vbn vbn_out vsteer vsteer_off vdd vss
xcode0  vout vout outp0 outn0 low low high high high high low low  low  low  vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode1  vout vout outp1 outn1 low low high high high high low low  low  high vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode2  vout vout outp2 outn2 low low high high high high low low  high low  vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode3  vout vout outp3 outn3 low low high high high high low low  high high vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode4  vout vout outp4 outn4 low low high high high high low high low  low  vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode5  vout vout outp5 outn5 low low high high high high low high low  high vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode6  vout vout outp6 outn6 low low high high high high low high high low  vbn vbn vsteer vsteer_off vdd 0 vtv_core
xcode7  vout vout outp7 outn7 low low high high high high low high high high vbn vbn vsteer vsteer_off vdd 0 vtv_core

* zero-volt senses between the held level and each output
vsense_p0 vout outp0 0
vsense_n0 vout outn0 0
vsense_p1 vout outp1 0
vsense_n1 vout outn1 0
vsense_p2 vout outp2 0
vsense_n2 vout outn2 0
vsense_p3 vout outp3 0
vsense_n3 vout outn3 0
vsense_p4 vout outp4 0
vsense_n4 vout outn4 0
vsense_p5 vout outp5 0
vsense_n5 vout outn5 0
vsense_p6 vout outp6 0
vsense_n6 vout outn6 0
vsense_p7 vout outp7 0
vsense_n7 vout outn7 0

.control
set num_threads=1
op
* each sense carries its leg's current from vout into the output
echo "leg_current p 0 $&i(vsense_p0)"
echo "leg_current n 0 $&i(vsense_n0)"
echo "leg_current p 1 $&i(vsense_p1)"
echo "leg_current n 1 $&i(vsense_n1)"
echo "leg_current p 2 $&i(vsense_p2)"
echo "leg_current n 2 $&i(vsense_n2)"
echo "leg_current p 3 $&i(vsense_p3)"
echo "leg_current n 3 $&i(vsense_n3)"
echo "leg_current p 4 $&i(vsense_p4)"
echo "leg_current n 4 $&i(vsense_n4)"
echo "leg_current p 5 $&i(vsense_p5)"
echo "leg_current n 5 $&i(vsense_n5)"
echo "leg_current p 6 $&i(vsense_p6)"
echo "leg_current n 6 $&i(vsense_n6)"
echo "leg_current p 7 $&i(vsense_p7)"
echo "leg_current n 7 $&i(vsense_n7)"
.endc

.end
