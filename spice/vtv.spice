* ==============================================================================
* vtv.spice             One V-T-V stage, timing and core
* ==============================================================================

* trip: V2T detector level as a fraction of step_supply
* window: channel length of the freeze delay
* The defaults are stages B and C's. Their detectors trip about 0.09*vdd below
* the nominal level, and the stage before leaves its outputs as low as
* 0.73*vdd (ff, 1.08 V, 85 C), so the nominal level sits at 0.70*vdd, where
* the ramp still starts about 0.13 V above the trip.
.subckt vtv inp inn outp outn pre start done chop trim2 trim1 trim0 vbn vbn_out vbp vbpc vsteer vsteer_off
+ step_supply vdd vss
+ trip=0.70 window=1.8u
xtiming inp inn pre start done chop dac_on_p dac_on_n out_on_p out_on_n out_enable precharge_b
+       vbn vbp vbpc step_supply vdd vss vtv_timing trip={trip} window={window}
xcore   inp inn outp outn dac_on_p dac_on_n out_on_p out_on_n out_enable precharge_b chop
+       trim2 trim1 trim0 vbn vbn_out vsteer vsteer_off vdd vss vtv_core
.ends vtv
