* ==============================================================================
* bootstrap_switch.spice  Bootstrapped NMOS sampling switch
* ==============================================================================

.subckt bootstrap_switch in out smp vdd vss

* ------------------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------------------
* About 22 ohm at 1.1 V input with 1.0 V across gate and source. A wider switch
* settles little faster against the 50 ohm source and adds top-plate load.
* The shared-drain side faces the top plate to keep its junction small.
xsw             out           gate          in            vss           sg13_lv_nmos w=60u l=0.13u ng=30 as=9.6p ad=9p ps=41.6u pd=39u

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------
* 1.2 pF against about 60 fF on the gate node keeps 0.99 V across the switch at
* slow. At fast the gate reaches 1.28 V above the top plate for 0.5 ns at turn-on,
* inside the 1.32 V rating, where 2 pF reached 1.33 V.
xboost          boost_top     boost_bottom  cap_cmim w=28u l=28u

* ------------------------------------------------------------------------------
* Hold: recharge and gate off
* ------------------------------------------------------------------------------
* Minimum-ratio inverter, its only load is four small gates.
xinvert_n       smp_b         smp           vss           vss           sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
xinvert_p       smp_b         smp           vdd           vdd           sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
* The capacitor recharges over 90 ns of hold, so 2 um is ample.
xcharge_bottom  boost_bottom  smp_b         vss           vss           sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
xcharge_top     boost_top     gate          vdd           boost_top     sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
* 4 um discharges the gate node in about 0.1 ns.  The cascode keeps xoff
* below vdd while the gate sits at vin + vdd.
xoff_cascode    off           vdd           gate          vss           sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u
xoff            off           smp_b         vss           vss           sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u

* ------------------------------------------------------------------------------
* Track: capacitor across gate and input
* ------------------------------------------------------------------------------
* 4 um charges the gate node in about 0.2 ns.
xturn_on        gate          on_gate       boost_top     boost_top     sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u
* The weak pull-up loses to xen at the start of track, then turns off.
xpull_up        on_gate       gate          boost_top     boost_top     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
xenable         on_gate       smp           boost_bottom  vss           sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
xpull_down      on_gate       gate          boost_bottom  vss           sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
* 4 um lifts the capacitor bottom to the input in about 0.2 ns.
xinput          boost_bottom  gate          in            vss           sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u

.ends bootstrap_switch
