V-T-V chain inside the assembled converter
* ==============================================================================
* vtv_assembly.sp       Residue chain in the assembly under the logic's phases
* ==============================================================================
* casvet.assembly fills in the fields between at signs

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/vtv.spice
.include @ROOT@/spice/casvet_core.spice

* The converter bench's tolerance and step limit. The held DAC and the idle
* comparator leave the plates floating in DC, so rshunt gives the operating
* point a path; 10 Gohm moves a plate by under 1 uV per conversion.
.option klu reltol=1e-4 rshunt=1e10 trtol=1
.nodeset v(xcore.vbn)=0.38 v(xcore.vbc)=0.8 v(xcore.vbp)=0.6 v(xcore.vbpc)=0.47

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
vvdda   vdda_board  0  {vdd}
rvdda   vdda_board  vdda  0.5
vvref   vref_board  0  {vref}
rvref   vref_board  vref  1
iibias  vdda  ibias  10u

* simulator temperature as a node voltage, read back to prove the corner
bcelsius celsius 0 v=temper

vtrim2  trim2  0  {@TRIM2@*vdd}
vtrim1  trim1  0  {@TRIM1@*vdd}
vtrim0  trim0  0  {@TRIM0@*vdd}

* one differential level a conversion at 0.60 V common mode, 50 ohm per side
vinp    vinp_board  0  pwl(@SOURCE_P@)
vinn    vinn_board  0  pwl(@SOURCE_N@)
rinp    vinp_board  vinp  50
rinn    vinn_board  vinn  50

* ------------------------------------------------------------------------------
* Phases of the conversion logic
* ------------------------------------------------------------------------------
* Each phase reaches its pin through a kit buffer, at the times at which
* casvet_ctrl sets it. The array is held in its reset state and the
* comparator in reset, so the sampled level is the residue.
vhigh   high  0  {vdd}
vlow    low   0  0

@PHASE_SOURCES@

xcore vinp vinn vref ibias trim2 trim1 trim0
+ smp_l low
+ high high high high high high high low low low low low low low high
+ high high high high high high high low low low low low low low high
+ share1_l share2a_l share2b_l write1_l write2a_l write2b_l chop_l pre_l start_l
+ cmp_o done_o vdda 0 casvet_core

.control
set num_threads=1
@SAVE@
tran 20p @STOP@ 0 0.1n
rusage totiter
set wr_singlescale
set wr_vecnames
@WRITE@
.endc

.end
