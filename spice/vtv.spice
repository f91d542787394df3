* ==============================================================================
* vtv.spice             One V-T-V stage, timing and core
* ==============================================================================

* trip: V2T detector level as a fraction of vdd (stage A 0.417, B and C 0.82)
.subckt vtv inp inn outp outn pre start done chop trim2 trim1 trim0 vbn vbc vbp vbpc vdd vss trip=0.82
xtiming inp inn pre start done chop dac_on_p dac_on_n out_on_p out_on_n out_enable precharge_b
+       vbn vbp vbpc vdd vss vtv_timing trip={trip}
xcore   inp inn outp outn dac_on_p dac_on_n out_on_p out_on_n out_enable precharge_b chop
+       trim2 trim1 trim0 vbn vbc vdd vss vtv_core
.ends vtv
