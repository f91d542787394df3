.. ==============================================================================
.. crossings.rst        Crossing runs of each block's shortest bench
.. ==============================================================================

=========================
CASVET crossing runs
=========================

1. Conditions
=============

Each analog block's shortest bench was run once at four conditions that lie
between the sign-off corners, where a block can fail although it passes at tt,
slow and fast. The runs are made by ``make crossings``, which calls
``benches/crossings.py`` and leaves its report, figures and logs in
``build/crossings``. The whole run recorded here was made on commit 96c73ad, on
the schematics with estimated wire loads, and took 43 minutes with two
simulations at a time. The front end was then mended for ``slow_hot`` and rerun
on commit 8b6f71a (``make crossings BENCHES=frontend_settle``), and the residue
bank with its new figures and stage A at trim codes 0 and 7 ran on commit
c55401b (``make crossings BENCHES="vtv_code0 vtv_code7 bank_share"``). Each
table names the run that made its figures.

The cases and the way each is reached are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 14 12 34

   * - Case
     - Devices
     - Supply
     - Temperature
     - Passives
     - Options of ``signoff sim``
   * - ``slow_hot``
     - ss
     - 1.08 V
     - 85 °C
     - wcs
     - ``signoff/casvet.toml BENCH --corner slow --at temp=85``
   * - ``fast_low_supply``
     - ff
     - 1.08 V
     - 85 °C
     - bcs
     - ``signoff/casvet.toml BENCH --corner fast --at vdd=1.08``
   * - ``fast_cold``
     - ff
     - 1.32 V
     - -40 °C
     - bcs
     - ``signoff/casvet.toml BENCH --corner fast --at temp=-40``
   * - ``fast_wcs_passives``
     - ff
     - 1.32 V
     - 85 °C
     - wcs
     - ``build/crossings/crossings.toml BENCH --corner fast_wcs_passives``

Every figure below was made by ``signoff sim -j 1 --out
build/crossings/runs/BENCH.CASE`` followed by the options of its case. The
``--at`` option of ``signoff sim`` sets only the supply, the temperature and
deck parameters, so it cannot move the passive corners. The last case therefore
runs under a configuration that the script writes into ``build/crossings`` at
each run. It includes ``signoff/casvet.toml`` and adds one corner, the fast
corner with the slow corner's ``res`` and ``cap`` (``hbt`` stays at bcs, and no
HBT is used). The corner is not in ``signoff/``, so CI never runs it, and no
model file was edited. The header of these runs loads ``mos_ff``, ``res_wcs``
and ``cap_wcs``, and the assembly's C_S reads 10.32 pF there against 8.45 pF
with bcs passives.

A figure is met when every value printed under its name lies within the row's
limit. A figure with no row is recorded without a verdict.

2. Front end and CDAC
=====================

The figures of ``frontend_settle`` and ``top_parasitic`` are given in the table
below. The settling and gate-stress figures are from the rerun on commit 8b6f71a,
after the boost capacitor and the bottom-plate drivers were enlarged. The first
run, on commit 96c73ad, had read 0.380, 0.029, 0.004 and 0.042 LSB. The
parasitic figures are from the first run.

.. list-table::
   :header-rows: 1
   :widths: 22 34 20 24

   * - Case
     - Figure
     - Limit
     - Result
   * - ``slow_hot``
     - Top plates settled in the 7.5 ns window (``frontend_settle_lsb``)
     - under 0.1 LSB (own row)
     - 0.089 LSB, met
   * - ``fast_low_supply``
     - ``frontend_settle_lsb``
     - under 0.1 LSB (own row)
     - 0.005 LSB, met
   * - ``fast_cold``
     - ``frontend_settle_lsb``
     - under 0.1 LSB (own row)
     - 0.001 LSB, met
   * - ``fast_wcs_passives``
     - ``frontend_settle_lsb``
     - under 0.1 LSB (own row)
     - 0.012 LSB, met
   * - all four
     - Largest gate-oxide voltage of the sampling switches (``gate_stress_v``)
     - under 1.32 V (own row)
     - 1.142, 1.090, 1.278, 1.314 V, met
   * - ``slow_hot``
     - Top-plate parasitic beside C_S (``top_parasitic_ff``)
     - under 115 fF (own row)
     - 167.4 fF, missed
   * - ``fast_low_supply``
     - ``top_parasitic_ff``
     - under 115 fF (own row)
     - 172.3 fF, missed
   * - ``fast_cold``
     - ``top_parasitic_ff``
     - under 115 fF (own row)
     - 165.1 fF, missed
   * - ``fast_wcs_passives``
     - ``top_parasitic_ff``
     - under 115 fF (own row)
     - 173.5 fF, missed
   * - every case
     - C_S on one plate (``top_sampling_pf``)
     - no row
     - 10.32, 8.45, 8.45, 10.32 pF

The settling error at ``slow_hot`` is the same on the rising and the falling
full-scale step, and the gate stress is highest with wcs passives against ff
devices, where it comes within 6 mV of the rating.

3. Comparator
=============

The comparator bench has no row. Its figures are given in the table below, each
cell listing ``slow_hot``, ``fast_low_supply``, ``fast_cold`` and
``fast_wcs_passives`` in that order.

.. list-table::
   :header-rows: 1
   :widths: 22 34 20 24

   * - Case
     - Figure
     - Limit
     - Result
   * - all four
     - Wrong decisions over 24 evaluations (``errors``)
     - no row
     - 0, 0, 0, 0
   * - all four
     - Worst delay at 0.45 V input common mode (``delay_045_ns``)
     - no row
     - 1.009, 0.567, 0.456, 0.445 ns
   * - all four
     - Worst delay at 0.60 V (``delay_060_ns``)
     - no row
     - 0.873, 0.525, 0.345, 0.374 ns
   * - all four
     - Worst delay at 0.75 V (``delay_075_ns``)
     - no row
     - 0.870, 0.533, 0.325, 0.359 ns
   * - all four
     - Integration time (``t_integrate_ps``)
     - no row
     - 144, 100, 68, 77 ps
   * - all four
     - Power over eight decisions in 100 ns (``power_uw``)
     - no row
     - 7.70, 9.59, 12.16, 13.87 µW
   * - all four
     - Differential kickback (``kickback_diff_uv``)
     - no row
     - 157, 238, 346, 320 µV
   * - all four
     - Input pair overdrive (``overdrive_v``)
     - no row
     - 0.165, 0.211, 0.179, 0.229 V
   * - all four
     - Input noise estimate from ``.noise`` (``noise_uv``)
     - no row
     - 393, 406, 313, 442 µV

The noise figure is an estimate from ``.noise`` at the replica's operating
point, because ngspice has no periodic noise analysis.

4. Residue bank
===============

The figures of ``bank_share`` are given in the table below, each cell listing
the four cases in the order of section 3 where no case is named. The rerun on
commit c55401b gave the same settling and share ratios and adds the share
switches' gate stress and the write settling.

.. list-table::
   :header-rows: 1
   :widths: 22 34 20 24

   * - Case
     - Figure
     - Limit
     - Result
   * - ``slow_hot``
     - Share settled to 0.1 LSB (``settle_ns``)
     - under 4 ns (own row)
     - 2.26 ns, met
   * - ``fast_low_supply``
     - ``settle_ns``
     - under 4 ns (own row)
     - 1.50 ns, met
   * - ``fast_cold``
     - ``settle_ns``
     - under 4 ns (own row)
     - 0.85 ns, met
   * - ``fast_wcs_passives``
     - ``settle_ns``
     - under 4 ns (own row)
     - 1.04 ns, met
   * - all four
     - Share ratio k1 (``k1``)
     - no row
     - 0.2389, 0.2391, 0.2390, 0.2387
   * - all four
     - Share ratio k2 (``k2``)
     - no row
     - -0.1203, -0.1213, -0.1212, -0.1203
   * - all four
     - Settling on the reset input (``settle_input_ns``)
     - no row
     - 3.50, 2.32, 1.26, 1.68 ns
   * - all four
     - Release offset (``offset_mv``)
     - no row
     - 0.041, 0.077, 0.111, 0.143 mV
   * - all four
     - Share switch resistance (``ron_share2``)
     - no row
     - 495, 412, 231, 246 Ω
   * - all four
     - Largest gate-oxide voltage of the share switches (``gate_stress_v``)
     - under 1.32 V (own row)
     - 1.054, 1.028, 1.246, 1.292 V, met
   * - all four
     - Written plates against stage C's output at the end of the write
       (``write_settle_pct``)
     - under 1 % (own row)
     - 0.287, 0.047, 0.040, 0.083 %, met

The chopped phases give the same ratios as the plain ones to within 0.0001.

5. V-T-V stage A
================

The figures of ``vtv_trim`` are given in the table below. The code was chosen at
27 °C and 1.20 V with each case's devices and passives, and was 3 in every case.

.. list-table::
   :header-rows: 1
   :widths: 22 34 20 24

   * - Case
     - Figure
     - Limit
     - Result
   * - ``slow_hot``
     - Gain after trim (``gain``)
     - 1.94 to 2.06 (locked row)
     - 1.956, met
   * - ``fast_low_supply``
     - ``gain``
     - 1.94 to 2.06 (locked row)
     - 2.067, missed
   * - ``fast_cold``
     - ``gain``
     - 1.94 to 2.06 (locked row)
     - 2.015, met
   * - ``fast_wcs_passives``
     - ``gain``
     - 1.94 to 2.06 (locked row)
     - 2.052, met
   * - all four
     - Gain before trim at 27 °C and 1.20 V (``gain_untrimmed``)
     - 1.94 to 2.06 (locked stretch row)
     - 1.996, 1.996, 1.996, 1.984, met
   * - all four
     - Gain at ±0.6 mV after trim (``gain_small``)
     - no row
     - 1.990, 2.089, 2.031, 2.063
   * - all four
     - Longest stage A time (``stage_a_time_ns``)
     - no row
     - 11.175, 8.194, 5.854, 7.562 ns

6. Trim codes 0 and 7
=====================

Stage A's gain at the trim's end codes at the slow and the fast corner is given
in the table below, from ``vtv_code0`` and ``vtv_code7`` on commit c55401b. No
row reads these benches. Every point tracked its input, and the longest stage A
time stays far inside the 47.5 ns chain window.

.. list-table::
   :header-rows: 1
   :widths: 22 34 20 24

   * - Case
     - Figure
     - Limit
     - Result
   * - slow, code 0
     - Gain (``gain``), longest stage A time (``stage_a_time_ns``)
     - no row
     - 1.875, 11.09 ns
   * - slow, code 7
     - ``gain``, ``stage_a_time_ns``
     - no row
     - 2.174, 11.10 ns
   * - fast, code 0
     - ``gain``, ``stage_a_time_ns``
     - no row
     - 1.920, 6.80 ns
   * - fast, code 7
     - ``gain``, ``stage_a_time_ns``
     - no row
     - 2.243, 6.80 ns

7. Chain in the assembly
========================

``make crossings`` also runs ``vtv_assembly``, the three stages inside the
assembly under the logic's phases, at every corner of its own configuration,
``signoff/crossings/vtv_assembly.toml``: tt, slow and fast, the other corners
of 1.08 V and 1.32 V by -40 °C and 85 °C with tt, ss and ff devices, and the
passives against the devices at ss, 1.08 V, -40 °C and ff, 1.32 V, 85 °C. Its
rows hold G1·K_EF within 0.87 to 1.04 and each stage's legs at freeze. On
this landing's circuits all fifteen corners were run with ``signoff sim``, four
side by side, not through ``make crossings``; their figures are in the README's
section on the chain in the assembly and the failures in section 9 of the
design notes.

8. Failures
===========

Six cases of the first run missed a row and none crashed. The front-end case was
mended, and the other five stand on rows that are already open at a sign-off
corner.

* ``frontend_settle`` at ``slow_hot`` left 0.380 LSB at the end of the sampling
  window against 0.1 LSB in the first run. A larger boost capacitor and wider
  bottom-plate drivers bring it to 0.089 LSB.
* ``top_parasitic`` read 165.1 fF to 173.5 fF in all four cases against 115 fF.
  The highest is ``fast_wcs_passives`` at 173.5 fF.
* ``vtv_trim`` at ``fast_low_supply`` gave a gain of 2.067 after trim at code 3
  against 2.06, with 2.089 at ±0.6 mV.
