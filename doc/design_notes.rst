.. ==============================================================================
.. design_notes.rst     Design failures met in CASVET, with cause and fix
.. ==============================================================================

=====================
CASVET design notes
=====================

1. Sampling front end
=====================

Each note below gives a failure met while the block was designed, its cause and
its fix. Runs are ``signoff sim`` runs of the named bench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The comparator decided wrongly at +1 mV (``comparator``, tt).
     - The first output latch was two NAND gates. Each NAND input loads its
       latch node by an amount that depends on the held decision, so the two
       regeneration nodes were loaded unequally.
     - Inverters sit between the latch nodes and a NOR output latch, and both
       inverters start every evaluation low.
   * - The comparator bench applied +1 mV and 0 instead of ±0.5 mV.
     - The DC operating point absorbed the first level of the pulse sources.
     - Offset sources cancel that level at t = 0.
   * - Input-pair overdrive at slow was 0.069 V with L = 0.3 µm.
     - The threshold is near 0.43 V at ss and -40 °C.
     - L = 0.5 µm, W = 12 µm and a 1.5 µm tail, which gives 0.111 V.
   * - The output latch toggled at 1 ns at fast.
     - It came up metastable from the operating point.
     - ``.ic`` and ``.nodeset`` on the outputs in the bench.
   * - Bit 6 settled in 2.10 ns, against 2 ns (``frontend_step``, tt).
     - The PMOS of the last driver stage, on the 1.0 V reference, was three
       times the NMOS and too weak.
     - PMOS four times the NMOS, which gives 1.70 ns.
   * - A 40 µm sampling switch left -1.74 mV and +2.82 mV of tracking error.
     - About 30 Ω of switch with the 100 Ω source settled too slowly.
     - A 60 µm switch, which leaves 0.74 mV at tt.
   * - The operating point of the front-end benches did not converge.
     - The held top plates float.
     - ``rshunt=1e10`` in both benches, which leaks under 0.1 pA per mV.
   * - The top plates settled to 0.339 LSB at the end of the 7.5 ns window at
       slow (``frontend_settle``), against 0.1 LSB.
     - The settling time constant was 1.04 ns. The boosted gate held only
       0.92 V across the switch at 1.08 V, and the sampled charge also flows
       through the bottom-plate drivers, whose largest plates dipped 0.29 V at
       the reset and still held 0.13 mV of error at the end of the window.
       With a 1.2 pF boost capacitor alone it read 0.188 LSB, and a 72 µm or
       80 µm switch beside it gave 0.156 and 0.142 LSB and adds top-plate load.
     - A 1.2 pF boost capacitor (0.99 V across the switch at slow) and wider
       drivers on bits 6 to 4: 0.087 LSB at slow. A 2 pF capacitor gave
       0.067 LSB but put 1.33 V across the gate oxide at fast, so
       ``frontend_settle`` now prints that voltage as ``gate_stress_v``.
   * - With those drivers the top plates settled to 0.111 LSB at ss, 1.08 V
       and 85 °C (crossing run).
     - The switch is slower when hot, and the bit 6 and 5 drivers still
       carried a share of the error.
     - Bits 6 and 5 at three times their first width: 0.089 LSB there and
       0.073 LSB at slow. A 68 µm switch gave 0.093 LSB but adds top-plate load.
   * - ``top_parasitic`` read 177 fF instead of 166 fF at tt when only bit 6's
       predriver was an inv_4.
     - Not found. No coupling path joins that node to the top plate, and with
       the smaller cascodes below the same change made no difference, so the
       bench's charge difference carries numerical error of about 10 fF.
     - The predriver stays an inv_2. The bench's accuracy is an open item.
   * - Stage A's I_DAC cascodes at 12 µm and 0.13 µm (from 24 µm and 0.3 µm)
       cut ``top_parasitic`` to 151.7 fF at tt, but the untrimmed gain rose to
       2.31 at tt and 2.20 for the ss process.
     - Less plate capacitance and a changed I_DAC move the gain beyond the
       trim's ±7 %.
     - Not landed. It needs the I_OUT legs re-ratioed by about 13 % and the
       drawn core redrawn with them.

2. V-T-V stage and bias
=======================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - I_DAC came out at 546 µA instead of 360 µA.
     - The kit's narrow-width effect moves a 2.8 µm finger by about 45 %
       against a 10 µm finger at the same bias.
     - Every mirror leg and the bias replica use equal 1 µm fingers.
   * - The mirrors sat in triode with 13 mV across them.
     - A single diode made ``vbc`` too low.
     - Stacked diodes for ``vbc``.
   * - The detector took 1.5 ns to 2.5 ns and the input overshot by 0.17 V.
     - The inverter was starved to 2.5 µA.
     - 25 µA, which still takes about 1 ns.
   * - Stage A's output fell 0.47 V and stage B's input started below its own
       trip level.
     - A level detector on the outputs took about 1.5 ns to fire.
     - Freeze follows the later trip by two delay cells (about 1 ns), so any
       input ends in freeze.
   * - The gain read 5.6.
     - With a 0.25 ns freeze delay the later side's I_OUT got a runt pulse.
     - Two ``sg13g2_dlygate4sd3_1`` cells.
   * - Stage C's gain fell to 1.55 and its output fell 1.09 V.
     - Mirrors of 4 µm to 6 µm length enlarged the internal nodes.
     - L = 1 µm.
   * - The untrimmed gain was +7 % at tt.
     - Stand-in capacitors subtracted too much parasitic, and the switched
       legs deliver extra charge at turn-on.
     - Corrected stand-ins, and the base leg cut from 325 to 309 fingers.
   * - Stage A's detectors tripped while they were armed at slow.
     - The plate switch is weak at 0.6 V with 1.08 V and -40 °C.
     - A 4 µm plate PMOS and a delay cell before the step.
   * - In the converter, every detector of stage A read tripped and the chain
       did nothing for the first microsecond.
     - The bias lines charged 13 pF of decoupling from 1.8 µA and 2.5 µA, so
       ``vbn`` and ``vbc`` took microseconds to rise after power-up, and the
       detectors' starved inverters had no pull-down.
     - Both NMOS gate lines of ``vtv_bias`` run at eight times the finger
       current, and the converter bench starts the clock and releases reset
       1.5 µs after power-up.
   * - Stage A's gain in place was 0.61 (chain 3.1) while it read 2.0 on its
       own bench.
     - I_DAC flowed through the series chopper between the top plates and stage
       A, so the sensed node sat 63 mV to 80 mV below the plate.
     - The chopper is inside the stage: each I_DAC leg has a cascode to either
       plate, chosen by chop through the cascode gates, and the detectors sense
       the plates through chop-selected switches that carry no current.
   * - A cascode of 20 µm by 0.13 µm passed only 200 µA at the gate drive that
       gives 935 µA with 40 µm by 0.5 µm.
     - The threshold rises steeply below L = 0.25 µm.
     - The gated I_DAC cascodes are 24 µm by 0.3 µm, which leaves 0.24 V across
       the mirror at tt and 0.31 V at slow with one fifth of the old gate area.
   * - Stage C's common mode fell by about 0.5 V at tt.
     - Both I_OUT legs ran for about 1 ns after the later trip, and the
       floating bank gives stage C's output no common-mode capacitance.
     - I_OUT is steered to its output or to vdd, so a pulse needs no turn-on
       time, and the common window is cut to about 0.3 ns. The fall is 0.18 V
       to 0.23 V at tt on the chain bench.
   * - With a window of about 50 ps the stage gains read 2.59, 2.47 and 2.26.
     - The later side's pulse ended before its gate had risen, so the leading
       side alone moved the output.
     - The window comes from a long-channel inverter (L = 1.2 µm).
   * - Running the I_OUT legs from ``start`` would have cost about 250 µW.
     - Each leg burned its current through the whole ramp.
     - The legs start at the first trip and dump into vdd, and each side's
       pulse starts a matched delay (about 1.5 ns, L = 4 µm inverters) after
       its own trip, once the legs have settled.
   * - A dead zone of about 0.2 mV at stage A's input: 0.25 mV in gave 0.19 mV
       out at 0.1 ns steps and 0.14 mV at 0.02 ns steps.
     - The freeze NAND and the first-trip NOR took both sides, and their input
       load depends on the other input's state, so the later pulse edge was
       pulled toward the earlier one (5 ps of trip difference became 0.5 ps).
     - Each side feeds those gates through an inverter of its own, off the
       pulse path. The small-signal gain is now 2.09 against 1.95 at 2.4 mV.
   * - At the plan's equal ratio of 1.143 the gains in place were 2.01, 1.93 and
       1.90 at code 3 (chain bench, tt).
     - Stages B and C ramp near vdd, where their cascodes and detectors give
       them less gain than stage A.
     - The A-to-B and B-to-C nodes are 3.2 % and 2.6 % larger, which gives
       1.946, 1.947 and 1.971.
   * - The gain was 12 % above the finger ratio of the legs.
     - The I_OUT mirrors sit at a higher drain voltage than the I_DAC mirrors
       (3.4 % at DC), and the steered pulses deliver more than the DC current.
     - I_DAC is 224 fingers against an I_OUT base of 326, so the trim's middle
       is near 2.0.
   * - The stage gain moved by 6 % between two step settings of one bench
       (1.98 at 0.1 ns and reltol 1e-4, 1.86 at 0.02 ns and reltol 1e-5).
     - Trip times differ by picoseconds, and the transient's truncation error
       is of that order.
     - The trim bench and the converter bench use the same settings, and
       figures are compared only between runs with equal settings.
   * - Stage A's untrimmed gain was 1.911 at code 3 (``vtv_trim``, tt), so the
       trim picked code 5 and left two codes above it.
     - The 224-finger I_DAC had been sized on the chain bench, whose stand-in
       top plate and default truncation tolerance read 2 % higher than the
       trim bench on the real input path with ``trtol=1``.
     - 214 I_DAC fingers, which puts code 3 near 2.00 at tt.
   * - ``top_parasitic`` gave no figure at slow, and at tt too once the
       ``vbc`` line was halved: the chain did not freeze.
     - The bench started its sequence after 1 µs, before the bias lines had
       settled (``vbc`` takes 1.9 µs as landed and 3.6 µs at 10 µA).
     - The sequence starts after 4 µs, which gives 166.1 fF at tt and
       165.8 fF at slow (``top_parasitic``, ``signoff sim`` and CI).
   * - The front-end bench still drove ``smp`` through a buf_4 after the
       assembly's sampling driver became a buf_1 (power cut, section 6).
     - The bench carries its own copy of the driver.
     - The bench's driver is a buf_1 too, which reads 0.038, 0.339 and
       0.008 LSB at tt, slow and fast (``frontend_settle``, ``signoff sim``)
       against 0.037, 0.322 and 0.008 with the buf_4.
   * - The assembled top plate carries 195.7 fF beside C_S against 115 fF
       (``top_parasitic``, tt).
     - Measured one contributor at a time: the route estimates 55 fF, stage A's
       cascode drains and plate switches about 56 fF, the share switches about
       38 fF, the sampling switch 31 fF and the comparator pair 15 fF.
     - The comparator pair is 10 µm (noise 362 µV at tt and 442 µV at fast by
       the ``.noise`` estimate of ``comparator``), which gives 193.3 fF. A 48 µm
       sampling switch saved 6 fF but left 0.405 LSB at slow in the front end,
       so it was not kept. The row stays open.
   * - After trim the stage read 2.003 at tt, 2.065 at slow and 2.296 at fast
       (``vtv_trim``, CI run of this landing), while its untrimmed gain at
       27 °C and 1.20 V was 1.991, 2.002 and 2.007 for the three processes.
     - The untrimmed gain holds over process, so the drift is supply and
       temperature. Stage A trips at 0.417·vdd, 0.55 V at 1.32 V, while its
       plates start near 0.59 V, so the ramp is about 36 mV and ends while
       I_DAC is still rising: the slope at the crossing is 42 mV/ns to
       55 mV/ns against 55 mV/ns settled (waveforms of the fast trim deck). A
       trial with 40 µm by 0.5 µm I_DAC cascodes and no filter on their gate
       line read 2.345 at fast (code 6), so the mirror's 0.14 V at fast is not
       the cause, and the trial was not kept.
     - Stage A's step line runs from ``vref`` (next row).
   * - With stage A's step line on ``vref`` and a trip level of 0.475 V at
       every corner, the stage read 2.003 at tt, 2.076 at slow and 2.064 at
       fast after trim at code 3 (``vtv_trim``), with small-signal gains of
       2.010, 2.156 and 2.099. The untrimmed gains at 27 °C and 1.20 V were
       2.003, 1.994 and 2.012.
     - The ramp now settles about 1.2 ns after start, well before the
       crossing, so the I_DAC rise no longer sets the gain. The detectors
       trip with their plates at 0.485 V to 0.488 V, about 10 mV above the
       capacitor ratio. Each corner was compared with its own process at
       27 °C and 1.20 V on copies of the trim deck with more probes (±6 mV,
       code 3). At slow, I_DAC falls by 14 % and I_OUT by 13 %, which leaves
       +1.3 % in their ratio, the detector plate lags the top plate by
       28 mV to 39 mV through its switch (+0.7 %), and the later detector's
       delay changes after the earlier trip (+1.4 %). At fast the ratio moves
       +2.7 % with the I_DAC mirror at 0.14 V, and the detectors give
       -1.4 %. At slow the gain is 2.17 at ±2 mV and 2.07 at ±6 mV, because
       the I_OUT current at the end of the later pulse has not settled.
     - Starting the I_OUT legs at the later trip instead of the first moved
       the slow gains by under 1 % (2.181 at ±0.6 mV, 2.066 at ±6 mV), and
       10 pF more on ``vbp`` and ``vbpc`` changed nothing, so neither was kept.
       The common window is the fix (next row).
   * - At slow the later pulse lasted 0.62 ns, while the output fell at
       74 mV/ns 0.4 ns into a pulse and settled near 58 mV/ns only after
       0.8 ns.
     - Two pulses that end together differ in charge by the current that the
       earlier one carries when the later one ends, so the gain followed a
       current still settling, and more so for small time differences.
     - Stage A's freeze delay has L = 2.4 µm (parameter ``window``), which
       makes its later pulse about 1.3 ns and adds about 40 mV to the fall of
       its outputs. ``vtv_trim`` then read 2.005 at tt, 1.996 at slow and 2.065
       at fast (small-signal 2.017, 1.952 and 2.099), with untrimmed gains
       of 2.004, 1.997 and 2.012, all at code 3. On ``vtv_chain`` at tt the
       three stages read 2.083, 2.022 and 2.062, against 2.069, 2.050 and
       2.091 before both changes, with a chain time of 21.8 ns in both.
   * - With the longer window, stage A still read 2.065 at fast (2.063 at
       ±6 mV, 2.086 at ±2 mV), unchanged from the short window.
     - Against its own process at 27 °C and 1.20 V, the ratio of I_OUT to
       I_DAC in place rises by 2.7 % at fast, while the detectors take 1.4 %
       off. At fast the I_DAC mirror sits at 0.14 V against 0.17 V, and
       ``vbn`` rises by 5.8 mV when I_DAC starts; which of the two sets the
       ratio was not measured.
     - Open. Both lie in the core's I_DAC cascode and the bias lines.
   * - The trim's largest step between adjacent codes read 2.38 % against
       2.0 %, with steps of 2.16 % to 2.38 % and a span of 7.90 % below and
       7.85 % above the mid-range gain (``vtv_trim`` at every code, tt, code 3
       on four levels and the others on two).
     - By an operating point the legs carry 6.82, 13.71 and 27.61 base
       fingers of current, a step of 1.95 %, so the legs are not the cause.
       The gain moves about 1.15 times as much as I_OUT, for a reason not
       found yet. With three bits, spans of 7 % each way and steps of at most
       2.0 % need steps of exactly 2.0 %.
     - Open. The span now runs in its own bench, ``vtv_trim_span``, with every
       code on the same two levels, since code 3 on four levels read 0.14 %
       higher and sat on the largest step.
   * - The chain bench read stage A at 3.69 at slow, with a small-signal gain
       of 5.40 (``vtv_chain``).
     - Its input was a 20 µm transmission gate, which at slow cannot restore
       the plates after stage A has discharged them.
     - The chain samples through the bootstrapped switch: 2.03 at slow.
   * - After trim, stage B's gain moved +1.62 % and stage C's -1.55 % from
       27 °C and 1.20 V to slow, and stage C's -2.03 % to fast (``vtv_chain``,
       Gear, code 3), against the plan's ±1 %.
     - Not found yet. Stages B and C take their detector step from vdd, so
       their trip level follows the supply, unlike stage A's; whether that
       sets the drift was not run.
     - Open. The drifts are printed as stretch rows.
   * - The chain bench with trapezoidal integration and KLU read stage A 7 %
       below Gear (1.941 against 2.097 at tt).
     - Not found. On the trim bench the two settings agree within 1 %.
     - The chain bench stays on Gear at ``reltol=1e-4``.

3. Residue bank and conversion control
======================================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The share switches could not meet 4 ns of settling within about 40 fF of
       top-plate load.
     - A transmission gate at 0.6 V to 0.7 V has about 6.3 kΩ·µm at tt.
     - The top-plate terminal is placed on the shared middle diffusion of two
       fingers, which allows 16 µm and 8 µm switches at 38 fF and settles in
       2.5 ns at tt.
   * - The transmission-gate share settled in 26.8 ns at slow against 4 ns
       (``bank_share``, slow), at 3.8 kΩ and 8.1 kΩ.
     - At 1.08 V and -40 °C neither device of a gate at 0.60 V is far above
       threshold.
     - Each share switch is one NMOS with its gate bootstrapped to its bank
       plate, 8 µm for C1 and 4 µm for C2, which settles in 1.30 ns, 2.46 ns
       and 0.94 ns at tt, slow and fast, and adds about 10 fF to a top plate
       (``top_parasitic``, tt, 165.7 fF in all). One booster per control line
       cannot serve both plates, which differ by the sampled input, so the bank
       grew from 86 to 128 devices.
   * - A bootstrap started by a kick capacitor never turned on (gate at 0.2 V,
       ``bank_share``, tt).
     - The pull-up took the kick back.
     - The turn-on is enabled by an NMOS on the share pin, as in the sampling
       switch.
   * - A weak pull-up with a 7 µm kick capacitor settled (1.20 ns, 2.13 ns and
       0.89 ns) but put 1.66 V across a device at release at fast.
     - The kick lifted the enable node while the gate fell.
     - The enable-device version above.
   * - That version put 1.56 V across the enable device at turn-on at fast.
     - The boost capacitor's bottom plate floats and dipped about 0.3 V below
       ground before the input device took it.
     - A 6 µm top charger holds the capacitor's top plate, which leaves
       1.354 V at the share-enable edge. Narrower input and reset devices read
       1.46 V to 1.475 V, and a device that lifts the bottom plate early read
       1.53 V. The kit's own cells in the bank's write decode reach 1.386 V at
       their edges at fast, so 1.32 V is exceeded only during edges.
   * - The share bench's operating point failed at slow ('Transient op
       failed').
     - The bootstrapped gates float at the operating point.
     - ``rshunt=1e12``, and the on-resistance copies close their share at 5 ns
       and read it at 40 ns.
   * - The DAC controls were silently dropped in the co-simulation.
     - ``d_cosim`` takes a third bracket of nodes as its inout port.
     - All 51 outputs sit in one XSPICE output vector.
   * - 51 outputs did not fit one Verilog port.
     - The Icarus shim holds each port in one 32-bit word.
     - The wrapper has two output ports, one XSPICE vector.
   * - A plus-argument with ``=`` in ``sim_args`` stopped ngspice.
     - ngspice parses ``=`` inside the string as a parameter.
     - The converter bench uses the wrapper's default log name.
   * - The DAC controls could glitch.
     - They change on both clock edges.
     - Each control is the XOR of a rising-edge and a falling-edge register, so
       one input moves per edge.
   * - Sampling could overlap the share.
     - ``smp`` fell on the same clock edge as the share switches closed, so the
       bank could reach the input source through a switch still turning off.
     - ``smp`` falls at the middle of cycle 1, half a cycle before the share.

4. Converter bench
==================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The operating point of the whole converter failed after gmin and
       source stepping and fell back to a transient operating point.
     - Latches and floating capacitors have no unique DC solution.
     - Every board source ramps up from zero over 5 ns, so the operating point
       is the trivial one and the circuit powers up in the transient.
   * - 150 ns of the converter took 178 s, so 68 conversions take about an
       hour at one corner.
     - With any XSPICE device in the circuit ngspice lowers the truncation
       tolerance to 1 for the whole circuit, and every clock edge of every
       driver forces small steps. The evaluation of the PSP devices dominates
       each step.
     - ``set xtrtol=7`` halved the steps but let ngspice reject steps that
       Icarus had already simulated, and looser tolerances stopped with
       'timestep too small'. The logic's clock and reset now come from a
       ``d_source`` table, the power-up runs with 2 ns steps and the converter
       restarts from ``.ic`` lines of every node, and KLU is on. The run
       attempts and their times are in section 5.
   * - With the clock from a ``d_source`` the first nine-conversion run stopped
       on 'time reversal in Icarus' five times, each at a falling edge in the
       middle of the chain.
     - ngspice hands the logic each edge before the analog step that reaches it
       is accepted, and Icarus cannot step back when that step is rejected.
     - A zero-amplitude repeating source puts a breakpoint 5 ps before every
       edge, which costs about 2 % and has left no reversal since.
   * - A 5 ns power-up ramp stopped the slow corner with 'timestep too small'
       at 3.3 ns.
     - The supplies rose faster than the ss devices at -40 °C could follow.
     - Every board source ramps over 20 ns.
   * - Stage A's ramp and detectors are untouched, but its input dips by 0.2 V
       for about 1 ns when I_DAC turns on.
     - The I_DAC switch's internal nodes sat at 0 V while off, and their charge
       was drawn through the input chopper.
     - The chopper and the I_DAC switch are gone. The legs are gated at their
       cascode gates, and the mirror node's charge now dips the plates by
       about 3 mV, common to both.
   * - The tt run stopped at 1.68 µs with 'timestep too small', cause
       unrecorded, and other settings stopped at other instants.
     - At the failing instant both detectors of stage C were switching
       together after a long step. ``itl4=100``, ``gmin=1e-10``,
       ``vntol=1e-5``, ``rshunt=1e12`` and ``method=gear`` each still
       stopped within the first four conversions.
     - The bench holds the step to 0.1 ns, which ran past every instant
       where the others stopped.
   * - A copy of the bench run from a folder with capital letters converted
       nothing, with only a warning about port counts.
     - ngspice lowers the case of the ``d_cosim`` image path, so Icarus could
       not open the image and the logic never ran.
     - The image is named relative to the run folder, and the bench fails when
       the log shows that the image did not load, that the port counts differ
       or that ngspice stepped back past the logic's time.
   * - In the recorded tt run of the first converter (``adc_dc``, schematic,
       outside CI) G1·K_EF read 0.093, the chain gain in place was 3.6 against
       8, and every one of the 68 codes was 168.
     - The series chopper starved stage A (gain 0.61 in place), the fit of
       G1·K_EF had nearly collinear columns, the top-plate parasitic was about
       0.26 pF (``top_parasitic``, 261 fF on that assembly), and the ideal code
       was taken half an LSB high.
     - Stage A chops inside itself, G1 and K_EF are fitted on the bank plates
       with span and conditioning checks, the chopper's parasitic is gone, and
       the ideal is 127.5 + v/LSB. The results are in the README.
   * - In the recorded tt run of the split stage (``adc_dc``, schematic, cut to
       24 conversions, outside CI) the mean code was 167.92 against 166.80
       (1.12 LSB), analog power 504 µW, and stage A's gain in place 2.124
       against 2.003 on the trim bench, while G1·K_EF was 1.038 with no late
       flag or order violation.
     - The 193 fF top-plate parasitic gives about 0.6 LSB of full-scale gain
       error at this input by the plan's formula. Stage A's 6 % in place came
       from the default ``reltol`` of 1e-3 (section 5), and at 1e-4 it read
       1.953.
     - The bench runs at ``reltol=1e-4``. With the bootstrapped share switches
       and the power cuts the recorded run reads 0.954 LSB and 501.1 µW
       (section 5), and the power is broken down in section 6. The power row
       stays open.

5. Converter run time
=====================

The attempts below ran the converter at tt with trim code 3 for nine
conversions (2.05 µs from power-on), with four simulations sharing the 8 cores.
Times are CPU seconds on the converter part after the power-up, scaled to one
microsecond of simulated time.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Set-up
     - s per µs
     - Iterations per µs
     - Result
   * - First converter's deck, chopper assembly
     - 570
     - not logged
     - Codes all 168.
   * - Split stage, first converter's deck
     - 949
     - 94,000
     - Codes 167 to 168; the split stage has about 150 more devices.
   * - Split stage, ``d_source`` clock, coarse power-up and restart, KLU,
       breakpoints before edges
     - 657
     - 67,400
     - Clean; 1.40 times fewer iterations. The power-up falls from 257 s to
       19 s.
   * - As above without the breakpoints
     - 646
     - 65,800
     - No reversal in this run, but five in an earlier one.
   * - As above with Gear integration
     - 838
     - 83,700
     - 24 % slower.

The stage as landed has about 25 more devices than the one timed above (the
per-side inverters and delay lines), and in the CI runs of this landing, with
three corners and other benches side by side, the converter ran at about
16 minutes for each simulated microsecond. The full bench therefore takes about
two hours a corner, against 40 minutes, and that figure stands open. In CI the
bench stops at its 60-minute limit, and its rows stay open with their recorded
figures. Larger steps and looser tolerances were tried on the
chain bench (``vtv_chain``, tt, six conversions, 0.6 µs): with a 0.5 ns maximum
step most of the stages' done edges were missing, and with ``reltol=1e-3``
stage A read 1.27 against 1.99, so neither is usable. The remaining lever is
the device count: the split stage has 204 devices, of which the timing logic
takes 138, and 30 of those (phase chain and plate selection) are the same in
all three stages.

The later attempts below ran the converter as landed with the split stage at
tt and trim code 3 for four conversions (0.55 µs after the restart), two
simulations at a time. The first one ran alone on the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Set-up
     - s per µs
     - Iterations per µs
     - Result
   * - As landed (0.1 ns maximum step, default ``reltol`` of 1e-3)
     - 707
     - 65,200
     - 17,000 accepted and 3,200 rejected points per µs, 3.2 iterations a
       point. Loading the devices takes 90 % of the time.
   * - 0.2 ns maximum step
     - 626
     - 59,600
     - 12 % faster, but the stage's gain at these settings is wrong (below).
   * - 0.3 ns maximum step
     - none
     - none
     - Stopped with 'timestep too small' at 0.38 µs.
   * - ``abstol=1e-9``, then also ``vntol=1e-5``
     - not comparable
     - 63,500 and 62,000
     - 3 % and 5 % fewer iterations.
   * - ``reltol=3e-4``
     - not comparable
     - 92,400
     - 1.41 times the iterations of the default.

Each PSP instance cost about 10.7 µs per Newton iteration in this run (900 kit
devices switching as inverters: 61.6 s of device loading over 6,380
iterations), but that run shared the machine with a whole CI run. The review of
the drawn core (design review, finding 34) measured 2.8 µs to 3.7 µs with six
single-threaded simulations on the 8 cores and nothing else running, about a
third of it, so the converter's 908 instances set about 3 ms per iteration
alone and about 9.8 ms beside CI.
The step cap alone asks for 10,000 points per µs, and the edges of about 40
logic lines per conversion add the rest.

The tolerance cannot be loosened, because the stage's gain rests on trip-time
differences of picoseconds. Stage A's gain on its trim bench (``vtv_trim``'s
deck, tt, code 3, levels to ±6 mV and a small-signal pair at ±0.6 mV) read as
follows.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Integration and tolerance
     - Gain
     - Small-signal gain
     - Minutes
   * - Gear, ``reltol=1e-4`` (the trim bench until now)
     - 2.003
     - 2.008
     - 12.4
   * - Trapezoidal, KLU, ``reltol=1e-4``
     - 1.997
     - 2.024
     - 8.7
   * - Trapezoidal, KLU, ``reltol=3e-4``
     - 2.014
     - 2.098
     - 6.2
   * - Trapezoidal, KLU, default ``reltol`` (the converter until now)
     - 2.073
     - 1.786
     - 4.5
   * - As above with a 0.2 ns maximum step
     - 2.344
     - 3.325
     - 4.2

The stage benches now run trapezoidal with KLU at ``reltol=1e-4``, which
agrees with Gear within 1 % and takes 30 % less time.

The converter run was repeated on the landed split stage (before the
bootstrapped share switches, the power cuts and the new trip level) at
``reltol=1e-4``, cut to 24 measured conversions, at tt (``signoff sim``, outside
CI, beside six other simulations). Stage A read 1.953 in place against 2.124 at
the default tolerance, and B and C 1.978 and 1.959, all within 3 % of the trim
bench's 2.002. G1·K_EF read 0.912 against 1.038. The 6 % that stage A had read
high in place was therefore the tolerance, not the circuit. The mean code
(167.92), late flags (0) and order violations (0) did not move, and the analog
power read 504 µW. The converter part took 85.6 minutes for 2.95 µs, so the
full bench needs about three and a half hours a corner at this tolerance,
against the plan's 40 minutes. In CI the bench stops at 40 minutes, and its
rows stay open with the recorded figures.

The same run on this landing's circuits (bootstrapped share switches, power
cuts, stage A's trip step from ``vref`` and its longer window, 4 µs power-up)
read stage gains of 1.952, 2.009 and 1.969 in place against 1.993 on the trim
bench, G1·K_EF 0.916, a mean code of 167.75 (0.954 LSB) and 501.1 µW. Its
converter part took 85.2 minutes beside a CI run.

6. Analog power
===============

The analog power was broken down in a copy of the converter assembly, not
kept, in which every block draws from ``vdda`` and ``vref`` through a 0 V
source of its own, and each stage's timing and core have separate sources. The
converter ran through the ``adc_dc`` bench's converter run (``signoff sim``,
tt, trim code 3, six conversions), and each block's charge was averaged over
the last four conversions (0.4 µs). The blocks add up to the supply total
within 1 nW, and every run gave the same six codes (168, 168, 168, 167, 169,
167). The bench's bias mirror input of 10 µA from ``vdda`` is listed as its
own row.

The bench powers up for 1.0 µs, which leaves ``vbc`` at 0.643 V against its
settled 0.767 V when the converter run takes over (section 6.2). The cuts were
therefore compared after a 3.0 µs power-up as well, where ``vbc`` was within
1 mV as landed and 7 mV below its settled level with the 10 µA line. The
breakdown in µW is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Block
     - As landed, 1.0 µs power-up
     - Driver cut, 1.0 µs power-up
     - Driver cut, 3.0 µs power-up
     - Driver and ``vbc`` cuts, 3.0 µs power-up
   * - Stage A core
     - 118.7
     - 118.7
     - 119.9
     - 119.3
   * - Stage A timing
     - 13.5
     - 13.5
     - 13.5
     - 13.5
   * - Stage B core
     - 114.0
     - 114.0
     - 115.0
     - 114.4
   * - Stage B timing
     - 14.3
     - 14.2
     - 14.2
     - 14.2
   * - Stage C core
     - 44.0
     - 44.0
     - 43.9
     - 43.8
   * - Stage C timing
     - 15.0
     - 15.0
     - 14.9
     - 15.0
   * - Bias (``vtv_bias``)
     - 49.0
     - 49.0
     - 48.9
     - 36.7
   * - Bias mirror input, 10 µA from the board
     - 13.0
     - 13.0
     - 13.0
     - 13.0
   * - CDAC from ``vref``
     - 89.9
     - 89.9
     - 89.8
     - 89.8
   * - CDAC drivers from ``vdda``
     - 4.7
     - 4.7
     - 4.7
     - 4.7
   * - Comparator
     - 8.4
     - 8.4
     - 8.3
     - 8.3
   * - Bootstrapped switches
     - 6.7
     - 6.7
     - 6.7
     - 6.7
   * - Residue bank (its switch drivers)
     - 5.3
     - 5.3
     - 5.3
     - 5.3
   * - Logic drivers (``xdrive_*``, comparator output buffers, ``xdone``)
     - 6.3
     - 4.4
     - 4.4
     - 4.4
   * - Total (``vdda`` and ``vref``)
     - 502.7
     - 500.7
     - 502.7
     - 489.2

6.1 Where the power goes
------------------------

The plan's budget groups compare with the last column of the table as follows.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Budget group
     - Plan (µW)
     - Measured (µW)
     - State
   * - CDAC and reference
     - 70
     - 94.6
     - over
   * - Bootstrapped switches
     - 30
     - 6.7
     - under
   * - Comparator
     - 30
     - 8.3
     - under
   * - V-T-V chain precharge and bias
     - 170
     - 369.9
     - over
   * - Residue bank switches
     - 25
     - 5.3
     - under
   * - Switch drivers
     - 40
     - 4.4
     - under
   * - Total
     - 365
     - 489.2
     - over the plan, under the 500 µW limit

Stages A and B each draw about 7 pC a conversion from ``vdda`` while ``pre``
is high (7.2 pC and 6.8 pC). That charge restores their outputs, 11 pF to
12.4 pF a side with the next stage's input, from 0.906 V (A) and 0.895 V (B)
to 1.197 V. The next stage's I_DAC ramps them there at about 48 mV/ns, and
they end 78 mV to 89 mV below the nominal trip level of 0.82·vdd (0.984 V).
Whether that is the detectors' trip level or the delay before I_DAC stops was
not separated. Each stage also draws about 2.75 pC from ``vdda`` between its
start and 1 ns after its done, which is about 33 µW a stage. By the leg
currents (about 1.4 mA for both I_OUT legs at code 3) this is mostly the
I_OUT legs dumping into ``vdda`` for about 2 ns before and between their
pulses. Each stage's detectors and logic draw 1.1 pC to 1.25 pC a
conversion, of which about 0.45 pC falls while ``pre`` is high.

The ``vref`` draw is the switching charge of the array. A single bit-6 half
switched from ground to ``vref`` with the top plate held at 0.6 V drew 2.42 pC
against the capacitor's 2.36 pC, so the drivers' crossover current is about
3 % of it.

6.2 Bias settling and the cascode line
--------------------------------------

The bias lines were followed through the converter's power-up alone, with the
clock stopped. The times to settle within 1 mV are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bias
     - ``vbc`` at 1.0 µs
     - ``vbc`` within 1 mV
     - ``vbn`` within 1 mV
   * - As landed, ``vbc`` line at 20 µA
     - 0.643 V
     - 1.86 µs
     - 1.3 µs
   * - ``vbc`` line at 10 µA
     - 0.357 V
     - 3.6 µs
     - 2.8 µs

The ``vbc`` line carries about 25 pF (the stages' ``vbc`` and ``vbc_dac``
decoupling and the cascode gates), so its rise is set by its source current,
and ``vbn`` waits for it through the cascode of its diode. Both settle to
0.767 V and 0.352 V. The converter bench releases reset 1.1 µs after power-up,
so as landed its first conversions run on a ``vbc`` that is still rising, and
with the 10 µA line the bench needs about 4 µs of power-up.

The I_DAC gate drivers draw from the ``vbc`` line. By an operating point of
the bias alone, each µA drawn lowers ``vbc`` by 7.5 mV with the line at 20 µA
and by 15 mV at 10 µA. In the converter runs after the 3.0 µs power-up,
``vbc`` fell over five conversions from 0.758 V to 0.747 V at 20 µA and from
0.753 V to 0.732 V at 10 µA, and was still falling in both. The 10 µA line
therefore leaves the stage mirrors less drain voltage in operation, which has
not been run at the fast corner, where the I_DAC mirror has the least. The
stage's untrimmed gain on the trim bench at tt (code 3) moved from 2.00188 to
1.99916 with the 10 µA line, so the trim code stays at 3.

7. Drawn stage core
===================

The stage core ``vtv_core`` is drawn by ``layout/vtv_core.py`` from the kit's
PCells. The cascode-steered core measures 273.7 µm by 172.1 µm (47,100 µm² by the
sign-off's count, with the delayed dump pull-downs of section 9 and the idle line a
side of section 10), against 200.2 µm
by 159.2 µm for the core before it, because of its eight decoupling capacitors and
the ``vss`` shield tracks. The first rows of the
table below describe the earlier core, and the rows after them the redrawn one. The mirror
legs of both sides sit in one common-centroid array of 1 µm fingers in pairs
around a shared drain, with a shorted dummy at each row end. The array's top
and bottom edges have no dummy rows, and trim leg 0's odd seventh finger sits at
a row end, so that leg's centroid is off the array's centre. The failures met
while it was drawn are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The extracted core read an untrimmed gain of 1.50 at tt (``vtv_trim``
       on the drawn core, fingers merged), against 1.99 on the schematic, and
       1.52 with Magic's netlist as it is.
     - The drain tracks of both sides' mirror legs ran side by side over every
       row, so the two sides' mirror nodes coupled.
     - A ``vss`` track parts each row's side p tracks from side n's, which
       removes about 250 fF of coupling a pair of tracks (1.50 to 1.69 with
       those couplings deleted from the netlist). The enable and chop
       inverters moved next to their loads, which cut ``idle`` from 101 fF to
       27 fF and ``out_enable`` from 96 fF to 11 fF (1.71 to 1.97 with that
       wiring deleted). The result is 1.985 untrimmed and 1.990 after trim at
       tt with fingers merged. The leg-enable inverter (0.5 µm and 1 µm) is
       that sensitive to its load, and has not been resized.
   * - With Magic's netlist, one device a finger, the trim bench's untrimmed
       run took 29 minutes at tt, about four times the schematic's.
     - The simulator's cost follows the device count, and the core has about
       1,800 devices as extracted against 69 after merging.
     - ``layout/merge_fingers.py`` merges the parallel fingers of each leg,
       adding their junctions on the side each belongs to, and both
       configurations read that netlist. It holds every capacitance of
       Magic's netlist. On the same layout, Magic's own netlist read 2.032
       untrimmed (code 2, 1.995 after trim, 76 minutes) against 1.985 merged
       (code 3). Halving the maximum step moved the merged figure by 0.2 %, so
       the 2.4 % lies in how the model treats single-finger instances against
       multi-finger devices, and its cause is open.
   * - In CI the drawn core read 2.732 after trim at slow (code 3) and 2.132
       at fast (code 4) in the converter's configuration, and 2.791 and 2.138
       in the core's own, against 2.009 and 2.076 on the schematic. The chain
       bench on the drawn core read stages A, B and C at 2.052, 2.281 and 2.403
       at tt (2.061, 2.006 and 2.079 on the schematic), and B and C drifts of
       -24 % and -26 % at slow.
     - Not found. The untrimmed gain at 27 °C and 1.20 V holds for every
       process (1.966 to 2.047), so the error comes with the slow corner's
       supply and temperature, and the tt figures agree with the schematic.
       Enable and chop inverters four times wider read 2.623 at slow
       (``signoff sim``), so their wiring is not the main cause.
     - Open. Stage A at code 3 at slow (the core's CI netlist and header,
       ``casvet.trim.measure_gain`` run directly) read 2.884 with the drawn
       core and 1.978 with its 543 wiring capacitors deleted, so the wiring
       sets the error and the devices do not. Deleting only the 397 capacitors on the I_OUT side (``out_steer``,
       ``out_mirror``, the trim legs, ``dump``, ``out_on``, ``idle``,
       ``out_enable`` and ``chop``) gave 1.969, and only the 229 on the I_DAC
       side (its gates, drivers, mirrors and ``vbc``) 2.504, so the I_OUT
       side's wiring is the main cause. For the chain,
       the wiring that the drawn core adds to the stage nodes, whose
       capacitors were sized on the schematic, has not been run.


   * - The redrawn core's first cut read 3.32 after trim at slow (code 7)
       against 2.07 on the schematic of that time, and 2.086 with all its
       wiring capacitors deleted.
     - Timing lines coupled up to 9 fF into ``chop_b``, ``idle`` and
       ``out_enable``, and each side's I_DAC and I_OUT drain tracks ran side
       by side (258 fF). Shielding these moved the gain only from 3.12 to
       3.01 at code 5.
     - The split steering rails and the dump stack's order (section 8)
       brought slow to about 2.0.
   * - The drawn core's untrimmed gain read 6.3 % above the schematic at ss,
       27 °C and 1.20 V.
     - ``vbn_out`` ran beside the I_OUT drain tracks (170 fF a side), so the
       drains' 0.3 V step at the legs' start raised the I_OUT current for the
       whole window.
     - A ``vss`` track between them (+1.6 %), then ``vbn_out`` on the bar
       below each row and ``vbn`` on a ``vss``-parted track (+0.9 %).
   * - The steering gate lines coupled to their own drivers' source wires.
     - Drain and source pins 0.51 µm apart ran side by side to their tracks.
     - The source tracks sit next to the upper row, and every steering gate
       line stays under 1.6 fF to any signal net (5.5 fF to 8.2 fF to vss,
       mostly substrate).
   * - After trim the drawn core reads 1.6 % below the schematic at slow
       (2.034 against 2.068), beyond the 1 % the plan asks.
     - The I_OUT mirror node carries about 478 fF of wiring a side, 385 fF of
       it to ``vss``. On an intermediate circuit, deleting only that
       capacitance at slow gave 2.040 against 2.042 on the schematic. The same
       load shows as ``leg_settle_pct`` of 23 % at slow against 1.3 %.
     - Narrower array drain tracks cut a fifth of it and recovered about
       0.6 %. Empty slots beside the I_OUT tracks would gain about 0.7 % more
       for 34 µm of height, and are not drawn. Open.

8. Cascode-steered stage
========================

The stage core was redesigned so that its pulses end on a flat top. Each side's
I_OUT mirror node carries two equal cascodes, one to the output and one to
vdd, and the leg is steered by their gates alone. A running leg's output gate
swings between a rail (``vsteer``, one filtered copy a side) and
``vsteer_off``, which sits at the mirror node's level, its dump gate between
the rail and vss (section 9), and an idle leg's gates sit at vss. The I_OUT
mirrors have a gate line of their own (``vbn_out``), and the I_DAC cascodes
reach the same rail through their 18 ns filter. The failures met on the
schematic are listed below. Each figure is stage A's gain from ``signoff sim
signoff/casvet.toml vtv_trim --corner C --schematic``, one run a corner.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The first cut drifted -9.6 % after trim at fast (1.795 at code 7), and
       its gain grew by 6 % over the twelve conversions of the run.
     - ``vsteer`` copied ``vbc``'s stack on a 15 µA leg. The steered gates
       drew 5 µA to 8 µA from it on average, so it sagged by 50 mV, and the
       I_OUT mirrors sat at 0.12 V to 0.14 V, under their V_DSAT of 0.18 V
       at 85 °C.
     - A 24 µA leg whose lower diode runs at seven times the mirror finger
       density, which holds the mirrors 0.14 V to 0.23 V beyond V_DSAT at DC
       with that draw.
   * - The untrimmed gain then read 2.18 at tt (code 0 after trim), and the
       drift at fast was +7 %.
     - The I_OUT mirrors sat at 0.36 V and the I_DAC mirrors at about 0.24 V.
       The mirrors' output conductance moves their current by about 1 % for
       10 mV, and by more near V_DSAT, so the ratio followed two unrelated
       drain voltages.
     - Both cascode kinds have 3.5 µm fingers at the same current density
       (seven for I_OUT, four for I_DAC, both 0.15 µm long) and reach the same
       rail, so both mirrors sit at the same drain voltage. The untrimmed gain
       reads 2.016, 2.022 and 2.005 at tt, ss and ff (27 °C, 1.20 V).
   * - The ±0.6 mV gain read 3 % above the ±6 mV gain at slow and 4.5 % at tt.
     - out_on's edge lifted the dump gate 0.15 V above the rail through the
       driver's PMOS, which pumped the mirror node, and the pulse start of one
       side dipped the shared rail under the other side's gates. With inputs
       of a few mV the two pulse starts overlap in time, so any difference
       between them is a large part of the charge difference.
     - out_on drives the PMOS next to the rail, and each side's drivers run
       from a filtered rail of their own. The two gains then agree within 1 %.
   * - After trim the gain still drifted +4.0 % at slow and -3.8 % at fast.
       At ss the drift came only with cold and low supply together (+1.8 % at
       -40 °C and 1.20 V, none at 27 °C and 1.08 V, +4.0 % with both).
     - Not the legs: moving the I_DAC turn-off and the I_OUT leg start to the
       later trip, or five times the ``vbp`` and ``vbpc`` decoupling, moved
       the slow figure by under 0.3 %. The detectors' time difference was
       7 % larger against the plates' crossing difference at -40 °C and 1.08 V
       than at 27 °C and 1.20 V. Each detector's coupling plate follows the top
       plate through a transmission gate whose PMOS is off near 0.47 V at
       slow, and a 1 µm NMOS then lags the plate's ramp, which lowers the
       slope that the detector sees.
     - A 6 µm plate NMOS brought the drift to +2.8 % at slow and -1.1 % at
       fast (2.047 and 2.002 after trim, both met). The rest is open.
   * - The gain's mismatch sigma read 2.1 % over the 20 seeds of
       ``vtv_mismatch`` at tt against 0.8 % (0.63 % before the redesign), and
       I_DAC cascodes of four times the area did not move it.
     - ``vbn_out`` came from a diode leg of its own, so the mismatch of a
       second reference (its diode and its PMOS source) entered the ratio of
       I_OUT to I_DAC, which one shared line had cancelled.
     - ``vbn_out`` is ``vbn`` through a 10 kΩ filter, which holds exactly the
       same level and passes no kick from the I_DAC legs within a stage. The
       sigma reads 0.60 %.
   * - With the filtered ``vbn_out``, the gain after trim read 2.068 at slow
       (drift +3.1 %), just over the limit.
     - The 14 µm by 0.15 µm I_DAC cascodes end the ramp in triode with the
       plates near 0.45 V, where their current follows the plate.
     - I_DAC cascodes of 28 µm by 0.3 µm read 1.997, 2.042 and 2.019 after
       trim on the schematic (drift +1.4 % and -0.5 %) and 2.020, 1.991 and
       2.006 on the drawn core, but the drawn core's sigma rose to 0.88 %
       against 0.8 % (0.71 % on the schematic), so they were not kept. On the
       drawn core, where the wiring adds to the plates and stage nodes, the
       14 µm by 0.15 µm cascodes read 2.034 at slow (drift +2.0 %) and 1.993 at
       fast (-1.0 %) with a sigma of 0.75 %.
   * - A rewrite of ``vtv_timing`` with hand-drawn gates (56 PSP instances a
       stage against 140, kit cells expanded) met ``vtv_gain`` at every corner
       on the stage core before this one, but on the cascode-steered core the
       trimmed run at slow stopped with no I_OUT leg running in its first
       conversion, and at fast the leg current at the leading pulse's start
       read 99.9 % below its freeze value and the gain drifted -6.9 %.
     - Its leg enable follows the I_DAC gates and rises only as the pulses
       start, where the steered legs need about 1 ns to settle from idle
       before the leading pulse. The rewrite also moved stages B and C to
       trip at 0.70·vdd, which lengthened the chain to 42.4 ns at slow and let
       stage C's common mode fall 0.48 V.
     - Open. The landed timing is the earlier one, with a 6 µm plate NMOS.
       The PSP count of each leaf, with kit cells expanded, is ``vtv_timing``
       140, ``vtv_core`` 77, ``vtv_bias`` 16, ``residue_bank`` 128, ``cdac``
       60, ``strongarm`` 23 and ``bootstrap_switch`` 12. It was counted by a
       short script that flattens each subcircuit, run outside the project
       and not committed.

9. Chain in the assembly
========================

``benches/vtv_assembly.py`` runs the three stages inside ``casvet_core``, with
the drawn core extracted and its fingers merged, under the logic's phases from
kit buffers, the DAC held and the bank written during the chain. Each of four
runs holds two conversions 100 ns apart at ±2.2 mV and reads the second, in
either chop state, so that the bias lines are in their periodic state. The
stage gains, G1 (the written C1 plate over the top-plate residue), the share
taps and G1·K_EF are fitted over the four runs, with stages A and B read
0.5 ns after their done and stage C at its settled output, at the end of the
bank's write, and each stage's I_OUT legs
are read at the instant at which freeze starts to end its pulses. The code is
the one that the trim procedure picks at the corner's process. The rows are in
``signoff/crossings/vtv_assembly.toml``, at tt, slow, fast and twelve
crossings of supply, temperature, devices and passives; ``make assembly
CORNER=...`` runs one corner and ``make crossings BENCHES=vtv_assembly`` all of
them, outside CI. The failures are listed below. Each figure comes from
``signoff sim signoff/crossings/vtv_assembly.toml vtv_assembly --corner C``, one
run a corner, with other runs sharing this 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - On commit 7ee1372 G1·K_EF read 0.797 at tt (stages 1.944, 1.804 and
       1.930, code 3), 0.546 at ff, 1.08 V and 85 °C (stage B 1.218, code 4)
       and 0.499 at ss, 1.08 V and 85 °C (stage B 1.150, code 3), against
       0.87 to 1.04. It read 0.899 at fast and 0.966 at slow, where stage C
       read 2.489.
     - At 1.08 V stage A's outputs end at about 0.73·vdd, and stage B's
       detectors, nominally at 0.82·vdd, trip about 0.09·vdd lower, so they
       tripped during stage A's pulses and stage B converted no ramp. At tt
       the current of stages B and C at freeze still differed by 2.3 % and
       3.0 % between the lagging and the leading side: each side's dump
       gate falls one inverter delay before its output gate rises, the mirror
       node dips about 0.11 V, and the output current recovers over about
       0.13 ns, inside the 0.3 ns that their 1.2 µm window leaves the later
       pulse. At slow the lagging sides of stages B and C carried 99.4 % and
       99.5 % of their legs at freeze.
     - Stages B and C trip at a nominal 0.70·vdd (attempt 1): 0.860 at tt,
       0.799 at ff, 1.08 V and 85 °C (stage B 1.786), 0.822 at ss, 1.08 V
       and 85 °C, 0.883 at fast and 1.025 at slow. Still open at tt and at
       both low-supply crossings.
   * - With stages B and C at a 2.4 µm window as well (attempt 2), G1·K_EF
       read 0.858 at tt, with their leg currents within 0.12 % and 0.31 % at
       freeze, and 0.660 at ff, 1.08 V and 85 °C (stage C 1.574).
     - Stage C's output carries about 1.1 pF, so each 0.1 ns of window drops
       its common mode by about 55 mV. At ff, 1.08 V and 85 °C it ended at
       0.195 V, and its output cascodes ran out of headroom.
     - Not kept. A window that lets the legs settle is too long for stage C's
       common mode at 1.08 V.
   * - With the dump gate's pull-down driven by the output gate, so that the
       dump cascode turns off only once the output cascode is on (attempt 3,
       trip 0.70), G1·K_EF read 0.920 at tt, 0.831 at ff, 1.08 V and 85 °C,
       0.934 at ss, 1.08 V and 85 °C and 0.844 at fast with a 1.8 µm window
       for stages B and C, but 0.322 at slow, where the lagging sides carried
       55 % of their legs at freeze.
     - The pull-down then has the output gate's level less ``vsteer_off``,
       about 0.5 V, across its gate, which at ss, 1.08 V and -40 °C turns the
       dump cascode off over nanoseconds.
     - Not kept. A 1 µm dump pull-down on ``out_on`` (attempt 4), with or
       without twice the output-gate inverter, read 0.904 and 0.980 at tt but
       0.322 and 0.310 at slow for the same reason. Twice the output-gate
       inverter alone brought the leg currents of stages B and C within
       0.34 % and 0.40 % at tt, but G1·K_EF stayed at 0.862 there (stages
       1.952, 1.958 and 1.932 at code 3), and the lagging sides at slow fell
       to 98.3 %. At tt the three stages read alike about 2.5 % low at the
       procedure's code, since the trim deck reads stage A at 1.987 at code
       3 where the assembly reads 1.946.
   * - The stage gains after trim in the assembly missed 1.94 to 2.06: with
       the 0.70·vdd trip, stages A, B and C read 1.946, 1.962 and 1.914 at tt
       (code 3), 1.945, 2.071 and 2.489 at slow (code 3) and 1.980, 1.989 and
       1.885 at fast (code 4).
     - The trim deck carried stages A and B on the bias lines where the
       assembly carries three, and read stage A 0.3 ns after its done, so it
       read stage A at 1.987 at code 3 and 27 °C where the assembly reads
       1.946, and the procedure picked a code one step low. Stage C's gain
       moves apart from stage A's with the corner: at the same code it reads
       1.7 % below it at tt, 4.8 % below at fast and 28 % above at slow,
       where its lagging leg is still being steered at freeze (row above).
     - The trim deck carries stage C with its output load and reads stage A
       0.5 ns after its done, as the assembly bench does: the procedure picks
       code 4 at tt, slow and fast, and stages A, B and C read 1.986, 2.003
       and 1.953 at tt (G1·K_EF 0.913), 1.984, 2.121 and 2.533 at slow
       (1.094) and 1.980, 1.989 and 1.885 at fast (0.883). Stage A meets the
       row at every corner; stages B and C at slow and stage C at fast are
       open.
   * - With the trip and the trim deck above, stages B and C's leg currents
       still differed at freeze by 2.3 % and 2.8 % at tt and 11.8 % and 12.5 %
       at slow, and G1·K_EF read 0.799 at ff, 1.08 V, 85 °C, 0.862 at ss,
       1.08 V, 85 °C and 1.094 at slow.
     - Each dump gate was pulled to ``vsteer_off`` as soon as ``out_on``
       rose, one inverter before the output gate rose, so both cascodes were
       briefly off, the mirror node dipped and the output current settled
       over about 0.3 ns at tt. ``vsteer_off`` sits about a threshold above
       vss, so at slow that pull-down had about 0.1 V of overdrive and the
       dump gate took about 0.45 ns to fall: the later leg was still being
       steered at freeze. At freeze ``out_enable``, from a nor2_1, fell over
       about 0.5 ns at slow while the output gates floated high, and the legs
       ran on into the outputs, which cost stage C common mode.
     - Attempt 5: the 4 µm dump pull-down takes the gate to vss, driven by an
       inverter on the output gate's driver, so the dump turns off just after
       the output turns on; ``out_enable`` goes through a buf_4; stages B and C
       take a 1.8 µm window (0.82 ns at tt, 0.96 ns at slow). On the way, one
       run a corner at the procedure's code read these leg currents: a 12 µm
       pull-down to ``vsteer_off``, 11.5 % and 13.5 % at slow, and with a
       2.0 µm window 0.23 % and 0.20 % there but stage C's output cascodes
       0.013 V from triode at ff, 1.08 V, 85 °C; a 6 µm pull-down to vss
       from a 2u/4u inverter, 0.47 % at fast, where the dump turned off about
       50 ps before the output turned on, and 0.94 % at slow with a 0.3 µm
       inverter PMOS; the landed pull-down with a 1.6 µm window, 0.58 % and
       0.61 % at slow. With it, at all fifteen corners (one run a corner, four
       side by side, stage C read 0.5 ns after its done), every lagging leg is fully steered
       at least 0.36 ns before freeze, the leg currents of B and C match
       within 0.23 % except stage C's 0.34 % at ff, 1.08 V, 85 °C (0.07 V from
       triode there), and G1·K_EF reads 0.882 to 0.966 except 0.839 at tt,
       1.08 V, 85 °C, 0.855 at ss, 1.08 V, 85 °C and 0.869 at tt, 1.32 V,
       85 °C: stages B and C lose up to
       6.6 % of gain from -40 °C to 85 °C at 1.08 V while stage A loses under
       1 %, for a cause not found. Open.
   * - Read at its settled output, at the end of the bank's write, stage C
       read 1.9275 at tt (code 4) against 1.94 to 2.06, with stages A and B
       at 1.987 and 2.001 (commit b1cf4bb's circuit, one run); read 0.5 ns
       after its done, as the bench had read it, it gave 1.971 in the runs
       pp0 and nn0 of a tt run of the same circuit.
     - Stage C's output difference falls for about 2 ns after its done while
       the bank's plates charge behind the write switches (at tt 61.47 mV at
       0.5 ns, 60.14 mV at the write's end), so the settled charge sees about
       6.69 pF a side of differential capacitance, where C_G had been sized
       on the early read. At tt its legs gave within 0.7 % of stage B's charge
       a picosecond and its output cascodes kept 0.36 V to 0.39 V beyond
       saturation at freeze (runs pp0 and nn0, read by a script outside the
       project), so headroom is not the cause there.
     - C_G from 1.06 pF to 0.95 pF a side, in the trim deck and the chain
       bench's stand-in too (attempt 2). Attempt 1, 0.84 pF, read stage C at
       1.989, 2.036 and 1.997 at tt, slow and fast, but its leg currents
       differed at freeze by 0.362 % at tt, 1.08 V, 85 °C and 0.314 % at ss,
       1.08 V, 85 °C (0.224 % and 0.183 % with 1.06 pF) and 0.767 % at ff,
       1.08 V, 85 °C (0.313 %), since the smaller common-mode capacitance let
       the outputs fall further. With 0.95 pF stages A, B and C read 1.984,
       1.999 and 1.958 at tt, 1.969, 2.025 and 2.000 at slow and 2.031, 2.016
       and 1.965 at fast; stage C's leg currents match within 0.272 % and
       0.238 % at the first two hot corners but differ by 0.458 % at ff,
       1.08 V, 85 °C. Met at tt, slow and fast.

10. Gain mismatch on the schematic
==================================

``signoff/schematic.toml`` runs the converter's blocks from their schematics,
since the converter's own configuration simulates the drawn core. Its bench,
``python3 benches/vtv_assembly.py mismatch``, converts once at each sign of a
4 mV residue inside ``casvet_core`` at code 3, in one chop state, and takes
each stage's gain as the slope between the two signs (stage A from the top
plates at start, each stage's output 0.5 ns after its done). The rows
``gain_sigma_a``, ``gain_sigma_b`` and ``gain_sigma_c`` hold sigma/mean over
the 20 fixed seeds to under 0.8 %. The figures below come from ``signoff run
-j 4 signoff/schematic.toml`` and from the same deck run outside the sign-off
(all 20 seeds, or runs at nominal with the residue's size or centre
moved), with other runs sharing this 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Over the 20 seeds stages A, B and C read 0.557 %, 1.007 % and
       0.616 %, so stage B misses. At nominal stage A read 1.877 at a 0.64 mV
       residue and 1.908 at 4.0 mV.
     - Not found for the spread. The small-residue loss has a cause: the
       charge that a side puts on its output for each picosecond of trip
       difference falls by 3.3 % when the two sides steer within 30 ps of
       each other, where the core before the delayed dump pull-downs read
       0.6 % high. A side's dump gate floats high from ``out_on`` until its
       pull-down, and both sides' idle devices hang on one ``idle`` line,
       which the leading side's gate edges kick by about 7 mV. That moves the
       lagging side's dump turn-off about 0.4 ps earlier, and a picosecond
       there moves about as much charge as a picosecond of trip difference.
       Given ideal copies a side, ``vbn_out``, ``vbn``, ``vdd``, the dump
       drains' supply and the driver rails left the 3.3 % in place, and an
       ideal ``idle`` a side left the small residue 1.0 % high instead.
     - Attempt 1, not kept: an ``idle`` line and inverter a side (2 µm and
       4 µm, as the shared one). The charge slope then read 0.8 % high at the
       small residue, and at tt, slow, fast and ss, 1.08 V, 85 °C in the
       assembly (drawn core) G1·K_EF read 0.931, 0.966, 0.903 and 0.897
       against 0.883, 0.924, 0.913 and 0.855. But the spread read 0.854 %,
       0.627 % and 0.653 %, 0.718 % in root mean square over the three
       stages against 0.753 % for the landed core, a difference that 20
       seeds do not resolve, and stage C read 1.893 at fast against 1.912. A sensed make-before-break (the dump turned off by a buffer of
       the output gate, its pull-up held until then) read the charge slope
       5.5 % low and was dropped. Open.
   * - The spread follows each seed's operating point. Over the 20 seeds
       stage B's gain rises with the size of its output's offset
       (correlation +0.79, 1.956 to 2.018). At nominal, with the sampled
       level's centre moved so that stage B's input sits 0, 3.8, 10 and
       20 mV off zero, its gain over ±7.8 mV read 1.968, 1.963, 1.975 and
       2.004; stage A read 1.938 to 1.967 and stage C 1.903 to 1.916 over
       the same runs.
     - Stage B's trip time difference grows faster than its input once the
       two trips lie hundreds of picoseconds apart: 19.55 ps/mV at ±8 mV and
       19.88 ps/mV at ±28 mV between the latches, while the input
       difference shrinks by the same fraction over the ramp at every size.
       Both detectors' step capacitors and latch inputs hang on one
       ``step`` line, which the leading side kicks by about 4 mV as it
       trips and latches while the lagging detector is still deciding. A
       second, smaller part is ``vbn``: the leading I_DAC leg's turn-off
       lowers it by 3.6 mV over 0.5 ns and slows the lagging ramp by
       3.6 %. On attempt 2's circuit an ideal supply for stage B, or ideal
       copies of ``vbn``, ``vbp`` and ``vbpc``, left the growth in place.
     - Attempt 2, not kept: both I_DAC legs held on until both sides have
       latched. The lagging ramp then held 50.2 mV/ns to its trip, but
       stage B still read 1.975 to 2.012 from 0 to 20 mV. Attempt 3, not
       kept: a ``step`` inverter a side, each line to its own detector and
       latch. Stage B's chord between the latches then read 19.67 and
       19.74 ps/mV at ±8 and ±28 mV, and its spread 0.544 %, but stage C's
       read 1.034 % (stage A 0.619 %): its gain now falls with the size of
       its output's offset (correlation -0.71), since the charge that its
       outputs take for each picosecond falls by 3.9 % from 0 to 680 ps of
       trip difference, which the step line's growth had partly offset.
       That loss at stage C's outputs, of about 1.2 pF of common mode, is
       the next to mend. Open.
   * - The same deck with ``pre`` low at time zero and the default solver
       read 0.678 %, 0.742 % and 0.663 % over 19 seeds on the landed core
       and 0.670 %, 0.574 % and 0.692 % over 20 with an idle line a side,
       with gains about 2 % lower. The operating point of seed 6 failed, and
       with KLU seed 2 stopped at its first steps with a singular matrix on a
       detector's gate.
     - With ``pre`` low at time zero the detectors' coupled gates float. The
       gains and their spread in the run's first conversion also depend on
       the state that the run starts from, through the bias lines' slow
       filters.
     - Each run starts with ``pre`` high for its first 2 ns, as a
       conversion's ``pre`` leaves the stages, and every seed runs with KLU.
       A measurement in the periodic state, one conversion later, is not
       built yet.
