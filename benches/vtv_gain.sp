V-T-V stage A gain in the converter assembly
* ==============================================================================
* vtv_gain.sp           Stage A gain under the converter's phases
* ==============================================================================
* casvet.trim fills in the fields between at signs

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/vtv.spice
.include @ROOT@/spice/casvet_core.spice

* The bank plates and the held top plates float in DC, so the operating point
* needs a path. 10 Gohm moves a held top plate by under 1 uV per conversion.
* With the default truncation tolerance the fitted gain moved by 3 % between
* 0.1 ns and 20 ps steps. trtol=1 at 0.1 ns comes within 0.5 % of 20 ps.
.option method=gear reltol=1e-4 rshunt=1e10 trtol=1
* bias hint: the 1 Mohm board shunt leaves ibias weak for the operating point at -40 C
.nodeset v(xcore.vbn)=0.38 v(xcore.vbc)=0.8 v(xcore.vbp)=0.6 v(xcore.vbpc)=0.47

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
vvdda   vdda_board  0  {vdd}
rvdda   vdda_board  vdda  0.5
vvref   vref_board  0  {vref}
rvref   vref_board  vref  1
iibias  vdda  ibias  10u
ribias  vdda  ibias  1meg

* simulator temperature as a node voltage, read back to prove the override
bcelsius celsius 0 v=temper

vtrim2  trim2  0  {@TRIM2@*vdd}
vtrim1  trim1  0  {@TRIM1@*vdd}
vtrim0  trim0  0  {@TRIM0@*vdd}

* differential levels at 0.60 V common mode, 50 ohm per side
vinp    vinp_board  0  pwl(@SOURCE_P@)
vinn    vinn_board  0  pwl(@SOURCE_N@)
rinp    vinp_board  vinp  50
rinn    vinn_board  vinn  50

* ------------------------------------------------------------------------------
* Phases of the conversion logic
* ------------------------------------------------------------------------------
* 100 ns conversions of 20 cycles, with edges of 100 ps as the logic's bridges
* give them: sample in cycles 0 to 1.5, pre in cycle 11, chop toggled at
* cycle 11, start from the middle of cycle 12 to the next cycle 11, and the
* bank written from the middle of cycle 11 to the middle of cycle 1.
vsmp     smp_l      0  pulse(0 {vdd} 0     100p 100p 7.4n  100n)
vpre     pre_l      0  pulse(0 {vdd} 55n   100p 100p 4.9n  100n)
vstart   start_l    0  pulse(0 {vdd} 62.5n 100p 100p 92.4n 100n)
vchop    chop_l     0  pulse(0 {vdd} 55n   100p 100p 99.9n 200n)
vwrite1  write1_l   0  pulse(0 {vdd} 57.5n 100p 100p 49.9n 100n)
vwrite2a write2a_l  0  pulse(0 {vdd} 57.5n 100p 100p 49.9n 200n)
vwrite2b write2b_l  0  pulse(0 {vdd} 157.5n 100p 100p 49.9n 200n)

* The share switches stay open and the comparator idle, so the top plates
* keep the sampled level until stage A starts. The array holds its reset
* state, with the residue unit low on P and high on N.
vhigh    high_l     0  {vdd}
vlow     low_l      0  0

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xcore vinp vinn vref ibias trim2 trim1 trim0
+ smp_l low_l
+ high_l high_l high_l high_l high_l high_l high_l low_l low_l low_l low_l low_l low_l low_l low_l
+ high_l high_l high_l high_l high_l high_l high_l low_l low_l low_l low_l low_l low_l low_l high_l
+ low_l low_l low_l write1_l write2a_l write2b_l chop_l pre_l start_l
+ cmp_o done_o vdda 0 casvet_core

.control
save v(vdda) v(vdda_board) v(celsius) v(vinp_board) v(vinn_board) v(xcore.topp) v(xcore.topn)
+    v(xcore.abp) v(xcore.abn) v(xcore.doneab) v(xcore.chop)
tran 20p @STOP@ 0 @MAXSTEP@

let source = v(vinp_board) - v(vinn_board)
let top = v(xcore.topp) - v(xcore.topn)
let output = v(xcore.abp) - v(xcore.abn)
let half = v(vdda)[0]/2

* Per conversion: the source and the top plates at the end of sampling, the
* top plates and chop just before start, and stage A's output 0.3 ns after
* its done rises. Stage B then only moves the common mode.
let k = 0
while k < @COUNT@
  let t_sampled = k*100n + 7.5n
  let t_start = k*100n + 62.5n
  let t_input = t_start - 0.1n
  unlet m_source m_tracked m_input m_chop m_done m_output
  meas tran m_source find source at=$&t_sampled
  meas tran m_tracked find top at=$&t_sampled
  meas tran m_input find top at=$&t_input
  meas tran m_chop find v(xcore.chop) at=$&t_input
  meas tran m_done when v(xcore.doneab)=$&half rise=1 td=$&t_start
  let t_read = m_done + 0.3n
  meas tran m_output find output at=$&t_read
  let time_a = (m_done - t_start)*1e9
  echo "point_$&k = $&m_input $&m_output $&time_a $&m_tracked $&m_source $&m_chop"
  let k = k + 1
end

let supply = v(vdda_board)[0]
let degrees = v(celsius)[0]
echo "sim_vdd = $&supply"
echo "sim_temp = $&degrees"
.endc

.end
