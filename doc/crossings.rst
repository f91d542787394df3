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
``build/crossings``. The run recorded here was made on commit 96c73ad, on the
schematics with estimated wire loads, and took 43 minutes with two simulations at
a time. No circuit was changed for it.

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
below.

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
     - 0.380 LSB, missed
   * - ``fast_low_supply``
     - ``frontend_settle_lsb``
     - under 0.1 LSB (own row)
     - 0.029 LSB, met
   * - ``fast_cold``
     - ``frontend_settle_lsb``
     - under 0.1 LSB (own row)
     - 0.004 LSB, met
   * - ``fast_wcs_passives``
     - ``frontend_settle_lsb``
     - under 0.1 LSB (own row)
     - 0.042 LSB, met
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
full-scale step (-0.380 and +0.380 LSB) and 0.0003 LSB on the held level.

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
the four cases in the order of section 3 where no case is named.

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

Stage A at codes 0 and 7 at the slow and the fast corner was not run. The
configuration of commit 96c73ad has no ``vtv_code0`` or ``vtv_code7`` bench, so
the script recorded these four cases as not run. It runs them as soon as both
benches are in ``signoff/casvet.toml``.

7. Failures
===========

Six cases missed a row and none crashed. Every one is on a row that is already
open at a sign-off corner.

* ``frontend_settle`` at ``slow_hot`` left 0.380 LSB at the end of the sampling
  window against 0.1 LSB, the rising and falling full-scale steps alike.
* ``top_parasitic`` read 165.1 fF to 173.5 fF in all four cases against 115 fF.
  The highest is ``fast_wcs_passives`` at 173.5 fF.
* ``vtv_trim`` at ``fast_low_supply`` gave a gain of 2.067 after trim at code 3
  against 2.06, with 2.089 at ±0.6 mV.
