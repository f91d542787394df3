.. ==============================================================================
.. design_review.rst    Review findings of the CASVET plan
.. ==============================================================================

=====================
CASVET design review
=====================

1. Scope
========

The plan of the converter was reviewed before design work by reading it against
the specification, one kind of failure at a time: ordinary operation, limits and
mode changes, and the budgets. A second reading added two cases on the gate drive
of the bank switches and on the figure that shows the residue chain at work. The
first converter was then reviewed on its schematic, by reading its netlists and
benches and by simulating the converter, the residue chain and single devices at
tt (the chain once at slow), and the revised plan was read once more with a
behavioural loop model. Each finding below is a case that failed, with its fix and
the run that covers it now. Severity is serious where a binding row would fail,
moderate where only margin is lost.

2. Findings
===========

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - One V-T-V stage of gain 2.00 gives G1·K_EF of 0.67 at most, because
       passive sharing keeps K_EF under 1/3, and an ideal loop at 0.67 reaches
       only 66 dB at -3 dBFS.
     - serious
     - Three stages of gain 2.00 (G1 = 8) and K_EF = 0.119.
     - ``main_tt`` (``adc_dc.ef_product``)
   * - 1
     - Stages with unequal input-to-output capacitance ratios need trim factors
       that no single code meets.
     - serious
     - The same ratio of 1.143 at every stage, counted on whole nodes with
       parasitics, and a trim bench that loads stage A with its real nodes.
     - ``vtv_trim`` at tt, slow and fast
   * - 2
     - Outputs precharged to the supply and frozen far below it do not finish in
       their slots, so a later stage starts on a falling node or never trips.
     - serious
     - Outputs precharge at most 0.25 V above their freeze level, ramps of at
       most 0.15 V, 360 µA of I_DAC, and a self-timed chain over cycles 12 to 1.
     - ``adc_dc.late_flags`` at tt
   * - 3
     - A dead residue chain turns the converter into a plain SAR that still
       passes the DC row and the model agreement.
     - serious
     - The main-function rows judge G1·K_EF realised on transistors in the DC run.
     - ``main_tt``
   * - 4
     - A residue step switched after the bank release feeds back 0.28 LSB of
       unshaped error.
     - serious
     - The residue unit switches in the second half of cycle 10 with the bank
       attached, the bank opens at cycle 11 and stage A starts at cycle 12.
     - ``adc_dc.order_violations`` (edges of every measured conversion in the
       converter run) and the logic's smoke deck ``ctrl_cosim``
   * - 5
     - The chain's offset reaches the output with gain 1.48 and fails the DC row
       for most seeds.
     - moderate
     - The chain is chopped on alternate conversions, stage A's inputs and the
       bank's write polarity together.
     - the chopping inside stage A and the bank's write polarity; ``dc_code``
   * - 6
     - Three stages at ±3 % spread G1·K_EF from 0.87 to 1.04, which the
       quantization budget did not assume.
     - moderate
     - The budget covers 0.90 to 1.00 and each stage holds ±1 % over supply and
       temperature once trimmed.
     - ``main`` at every corner (open)
   * - 7
     - CDAC mismatch with 8 µm² units leaves 3 % to 11 % of seeds under 70 dB.
     - serious
     - A 24 µm² unit, with every capacitor and current scaled to match.
     - ``model_sndr`` with three seeds (open)
   * - 8
     - The chain noise was above its budget with 0.6 V falls.
     - serious
     - Falls of at most 0.25 V, ramps of at most 0.15 V and the larger C_S.
     - a ``.noise`` bench of stage A for the model (open)

3. Second reading
=================

The two cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``ef_product`` taken as the written residue over the top-plate residue
       times the share ratio reads 0.95 even when C2 shares with the wrong
       polarity, which leaves the loop near 50 dB.
     - serious
     - ``ef_product`` is G1 from the C1 plate over the top-plate residue times
       K_EF from the share step against the bank plates, and the tap further
       from 0.95 is reported (half the first, or minus the second).
     - ``main_tt``; the fit's tests in ``tests/test_measure.py``
   * - S2
     - Share and write switches driven from the 1.08 V supply have under 0.5 V of
       gate drive at the 0.60 V top-plate common mode at the slow corner.
     - serious
     - The share switches are single NMOS devices with gates bootstrapped to
       their bank plates. The share settles in 1.30 ns, 2.46 ns and 0.94 ns at
       tt, slow and fast (``bank_share``, schematic). The write switches are
       still transmission gates and measure 3.2 kΩ at slow.
     - the project's own row ``bank_settle`` (``bank_share.settle_ns``, at most
       4 ns at every corner), met
   * - S3
     - The converter bench ran at ngspice's default ``reltol`` of 1e-3, where
       stage A's gain on its trim bench reads 2.073 and its small-signal gain
       1.786, against 2.003 and 2.008 at 1e-4. Figures in place (the stage
       gains, G1·K_EF) were therefore uncertain by several percent.
     - serious
     - The trim, mismatch and converter benches run at ``reltol=1e-4``
       (trapezoidal, KLU), which agrees with Gear at 1e-4 within 1 %. The
       converter run then needs hours a corner (section 5 of the design notes).
     - ``vtv_trim``, ``vtv_mismatch`` and ``adc_dc``; the comparison runs in the
       design notes

4. Review of the first converter and of the revised plan
========================================================

The findings on the first converter (9 to 19) and on the revised plan (20 to 24)
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Stage A sensed the top plates through a series chopper that carried
       I_DAC, so the sensed node sat 63 mV to 80 mV below the plate and stage
       A's gain in place was 0.61 (chain 3.1).
     - serious
     - The chopper is gone. Each I_DAC leg of stage A has a cascode to either
       plate, steered by chop and gated by its gate, and the detectors sense the
       plates through chop-selected switches that carry no current.
     - ``adc_dc.gain_a`` in place; ``main_tt``
   * - 10
     - ``pre`` fell and ``start`` rose on one edge, so stage A's I_DAC flowed
       0.65 ns before its detectors were armed.
     - serious
     - ``start`` rises at the middle of cycle 12, half a cycle after ``pre``
       ends, and falls at the middle of cycle 10.
     - ``adc_dc.order_violations``, which requires ``pre`` to end at least 1 ns
       before ``start`` on every measured conversion
   * - 11
     - The trim bench had no chopper or sampling path, started I_DAC 5 ns after
       ``pre`` and used stand-in nodes, so it could not see the stage in place.
     - serious
     - The trim bench samples through the bootstrapped switch onto the real
       top-plate load with the converter's phase timing, and checks tracking
       before it fits a point.
     - ``vtv_trim`` against ``adc_dc.gain_a``, ``gain_b``, ``gain_c``
   * - 12
     - The share-step fit against the two previous residues had nearly collinear
       columns, read 0.093 where the product was about 0.4, and could pass a
       dead chain.
     - serious
     - G1 is fitted from the C1 plate at the end of the write against the
       top-plate residue with a chop column, and K_EF from the share step
       against the bank plates. A fit fails when its regressor spans under
       0.5 mV or its scaled condition number exceeds 100. The DC input is
       +0.307 V, so a working loop toggles between codes.
     - ``main_tt``; tests in ``tests/test_measure.py`` and
       ``tests/test_adc_dc.py``
   * - 13
     - Every code was 168 for an ideal 167.04, consistent with about 0.2 pF of
       top-plate parasitic, most of it the chopper switches.
     - serious
     - The chopper is gone, and the assembled top plate is measured against a
       budget of 115 fF.
     - the project's own row ``top_parasitic``; ``dc_code``
   * - 14
     - A 20 µm transmission gate at 0.60 V is 2.0 kΩ to 5.2 kΩ at slow, so the
       share settled in 26.8 ns and the trim bench's input covered 22 % of its
       step.
     - serious
     - The share switches are bootstrapped NMOS. The write switches stay
       transmission gates, whose written plates reach stage C's output within
       0.33 % at slow by the end of the write. The sampling switch's boost
       capacitor is 1.2 pF and the largest bottom-plate drivers are wider, so
       the top plates settle at slow. Every boosted gate stays within 1.32 V.
       The trim bench samples through the bootstrapped switch and fails a point
       that did not track within 1 %.
     - the project's own rows ``bank_settle``, ``write_settle``,
       ``frontend_settle``, ``sampling_gate_stress`` and ``share_gate_stress``;
       the trim bench's tracking check
   * - 15
     - Stage C's output has no common-mode capacitance, so its common mode fell
       from 1.216 V to 0.675 V at tt and stage C lost 5 % to 8 % of gain.
     - serious at slow
     - I_OUT runs from start to freeze and is steered to its output or to vdd,
       and the common window after the later trip is cut from about 1 ns to
       about 0.25 ns at tt.
     - ``adc_dc.stage_c_cm_fall_v`` and ``stage_c_headroom_v``
   * - 16
     - Trim legs of 7, 14 and 28 fingers on 309 gave steps of 2.27 % to 1.99 %,
       a range of -6.4 % to +8.5 % about code 3, and 2.5 % of drift after
       trim.
     - serious
     - The base is 326 fingers, so the legs give 2.0 % steps and ±7.0 % about
       the middle of the range by finger count. On transistors the gain moves
       about 1.15 times as much as I_OUT, so the span is met and the largest
       step is not. The drift after trim is printed for every stage.
     - ``vtv_gain`` at every corner; the project's own rows ``trim_span_low``,
       ``trim_span_high`` and ``trim_step`` (open) and the stretch rows
       ``vtv_drift_a`` to ``vtv_drift_c``
   * - 17
     - The front-end benches used a 9.4 ns sampling window, and none ran at
       slow or fast.
     - moderate
     - The front-end bench uses the logic's 7.5 ns window and the DAC reset
       step.
     - the project's own row ``frontend_settle`` at every corner and in the
       crossing runs
   * - 18
     - The bank's wires were left to extraction, and the top-plate wire was a
       MIM capacitor with the MIM's corners and mismatch.
     - moderate
     - Plain capacitors stand for the estimated wire loads on the top-plate,
       stage, bank and bias routes, each with its length.
     - ``top_parasitic``
   * - 19
     - The converter run took about 63 minutes per corner.
     - serious
     - A digital clock source, a coarse power-up restarted from ``.ic`` and KLU.
     - the run time of ``adc_dc``, printed in the README
   * - 20
     - Stage C's fall also has a term from its output, about 2.7 times the
       differential output, and slower cells at slow double the window's term,
       so the common mode would end near 0.1 V.
     - serious
     - The window's term is cut as in case 15. The chain's offset at the top
       plates must stay under about 15 mV at 3σ.
     - the project's own row ``stage_c_cm_fall`` on the chain bench at every
       corner, and ``adc_dc.stage_c_cm_fall_v``
   * - 21
     - The ideal mean code is 127.5 + v/LSB, not 128 + v/LSB, so the first
       bench hid half an LSB.
     - serious
     - The bench uses 127.5 + v/LSB, 166.80 at +0.307 V.
     - ``dc_code``; tests in ``tests/test_adc_dc.py``
   * - 22
     - The measured run-time remedies reach about 39 minutes, not 30.
     - moderate
     - The budget is 40 minutes per corner.
     - the run time of ``adc_dc``
   * - 23
     - The chain window is 47.5 ns, and one trip level would give stages B and
       C ramps of 0.64 V.
     - moderate
     - ``vtv_timing`` takes its trip level as a parameter, a fraction of its
       step line's supply: 0.475 of ``vref`` for stage A, so that its level
       does not follow vdd, and 0.82 of vdd for B and C.
     - ``adc_dc.late_flags``
   * - 24
     - One shared trim code leaves each stage up to 1 % off in the same
       direction.
     - low
     - The quantization budget covers G1·K_EF from 0.89 to 1.01.
     - model runs at 0.87 and 1.04 (open)

5. Review of the drawn core, the converter run and the flat-top plan
====================================================================

The landed converter with its drawn stage core was reviewed by reading its
netlists and benches and by simulation: stage A's trim deck at slow on both views
with probes on every steering gate, the chain bench at tt and slow with netlist
edits, and the converter at tt and slow with seventeen simulator settings against
reltol 1e-5 references. The plan revised after it was then read once more against
the specification, with cases worked by hand from the netlists' sizes. The
findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - On the drawn core at slow, stage A read 2.73 after trim against 2.02 on
       the schematic, with the same trip-time differences in both views. The
       lagging output switch reached 99 % of its leg only 0.10 ns before
       freeze, so the gain followed edge speed and wiring. Stages B and C, with
       windows of about 0.3 ns, made runt or dead lagging pulses.
     - serious
     - Pulses that end on a flat top: the I_OUT mirrors on a gate line of
       their own (``vbn_out``), the legs running into the dump before the
       leading pulse, and a window long enough for the lagging side to be
       fully steered before freeze.
     - ``vtv_trim`` on both views at every corner, with its steering figures
   * - 26
     - At slow the I_OUT leg sat one V_GS below its series switch's gate, with
       50 mV to 70 mV across the I_OUT cascode at freeze.
     - serious
     - I_OUT is steered by two cascodes on the mirror node, one to the output
       and one to vdd, so no switch sits in the leg.
     - the I_OUT saturation figure of ``vtv_trim``
   * - 27
     - The output and dump gate lines coupled 18.7 fF a side in the drawn
       core, which alone took stage A at slow from 2.09 to 2.73.
     - serious
     - Opposite-going gate lines are never routed side by side, and no
       steering gate line couples more than 2 fF to another net.
     - the extracted netlist, ``vtv_trim`` at slow
   * - 28
     - The converter run needs about 55 CPU minutes a corner alone, and no
       honest simulator setting saves more than 4 %.
     - serious
     - Fewer devices: at most 35 a stage's timing and the kit cells of the
       bank and array cut where smaller gates serve.
     - the run time of ``adc_dc`` (open)
   * - 29
     - At reltol 1e-4, a runt lagging pulse read 13 % off a reltol 1e-5 run.
     - moderate
     - The tolerance is chosen by a convergence run on the final circuit.
     - a recorded convergence run (open)
   * - 30
     - ``xtrtol`` above 1 moved stage C's output by 0.33 mV in the first
       conversion, away from the reference.
     - moderate
     - The truncation tolerance stays at 1, and the breakpoints before clock
       edges stay.
     - the converter deck's options
   * - 31
     - With the drawn core, stage C read 2.5 in place at tt, which would put
       G1·K_EF near 1.25.
     - serious
     - The flat-top stage of case 25, and the converter's rows in CI on the
       drawn core.
     - ``main_tt``, ``main`` and the gains in place (open)
   * - 32
     - CI ran stage A at trim codes 0 and 7 at every corner although no row
       reads them.
     - moderate
     - Such benches run from a make target through a configuration of their
       own.
     - the sign-off configurations (open)
   * - 33
     - Analog power was 501.1 µW against 500 µW, and the flat-top rules add
       dump current.
     - serious
     - A budget of 475 µW with the dump and the steering rail as rows of
       their own.
     - ``analog_power`` (open)
   * - 34
     - The run times in the design notes were timed beside CI, about three
       times slower than alone.
     - low
     - Run times are measured alone with ``/usr/bin/time`` and state the load.
     - the design notes
   * - 35
     - Twelve turn-ons of 0.5 pF steered cascode gates a conversion would draw
       30 µA to 55 µA from the 10 µA ``vbc`` line.
     - serious
     - The steered gates swing from a rail of their own (``vsteer``) on its
       own bias leg, and the cascodes are smaller (24 µm by 0.15 µm, about
       0.05 pF of gate).
     - the rail droop figure of ``vtv_trim``
   * - 36
     - At 1.08 V a trip at 0.82·vdd sat only 0.19 V below the precharge, so a
       long window or a large output reached the next stage's trip, and its
       pulses fired before it started.
     - serious
     - Stages B and C trip near 0.70·vdd, and a stage's pulses are gated by
       its own start.
     - the chain bench at slow, ``late_flags``
   * - 37
     - Stage C's fall with a flat-top window is 0.87 V at slow against 0.6 V,
       and scaling its currents and capacitors together changes neither term.
     - serious
     - The cascode-steered I_OUT of case 26 for headroom, and the chain's
       offset at the top plates held to 5 mV at 3σ.
     - ``stage_c_cm_fall`` at every corner
   * - 38
     - The power budget's cut had no source, and with the earlier leg start
       and the gate rail the chain reaches 500 µW to 531 µW.
     - serious
     - A budget of 475 µW, legs started on an event that tracks the ramp, and
       the two-stage chain as the next lever.
     - ``analog_power`` with its breakdown (open)
   * - 39
     - 50 devices a stage's timing gives about 42 CPU minutes, not 40.
     - moderate
     - At most 35 a stage's timing and a budget of 35 CPU minutes alone.
     - the run time of ``adc_dc`` (open)
   * - 40
     - Stage A's bench alone held the chain; in the assembly stage B lost a
       third of its gain at 1.08 V.
     - serious
     - B and C trip at 0.70·vdd, dumps turn off after outputs, 1.8 µm
       window; bench at fifteen corners.
     - ``vtv_assembly`` rows (open)
   * - 41
     - Mismatch was judged on the drawn stage A alone; on the schematic
       stage B's spread reads 1.0 %.
     - serious
     - A schematic configuration with a row a stage; the circuit's mend is
       open.
     - ``gain_sigma`` rows, ``signoff/schematic.toml`` (open)
   * - 42
     - Stage C was read 0.5 ns after its done, before the bank took its
       charge; settled, it read 1.9275 at tt.
     - serious
     - C_G from 1.06 pF to 0.95 pF, sized on the settled read.
     - ``assembly_gain_c`` read settled at tt, slow and fast
