# CASVET

CASVET is an 8-bit, second-order error-feedback noise-shaping SAR ADC on IHP SG13G2
for the I or Q baseband of a sub-GHz narrowband receiver. It samples at 10 MS/s with an
oversampling ratio of 8 (625 kHz band) from a 1.2 V supply, with a 1.0 V reference from
the board and a 2 Vpp differential full scale. Its residue amplifier is a chain of three
voltage-time-voltage (V-T-V) stages of gain 2.00, whose gain is a ratio of matched
capacitors and currents, so the noise-transfer-function zeros hold over process, voltage
and temperature. A 3-bit pin trim sets the V-T-V output current, and a Python procedure
picks the code from one gain measurement at 27 °C and 1.20 V for each process corner.

## 1. Block diagram

```
 vinp ─[bootstrap]─┐                           ┌──────────── dout[7:0], dvalid
                   ├─ top P ─┬──[StrongArm]──[casvet_ctrl, SystemVerilog]
 vinn ─[bootstrap]─┘  top N ─┤       ▲                │ phases, DAC bits
                             │       │                ▼
  cdac P/N (binary, split) ◄─┴───────┴─── residue_bank (C1, C2a, C2b floating)
                             │                         ▲
                             └─► vtv A ─► vtv B ─► vtv C
                                (2.00,    (2.00)   (2.00)      G1 = 8, K_EF = 0.119
                                chopped)
```

The inputs are driven at a common mode of 0.60 V, at which the trim code is chosen and every figure is measured.

The error feedback realises NTF(z) = 1 − G1·K_EF·(2z⁻¹ − z⁻²) with G1·K_EF = 0.95.
Each V-T-V stage is the matched core `vtv_core` (I_DAC and I_OUT legs with their cascodes,
trim legs, steering gate drivers and precharge) and its timing `vtv_timing` (detectors, trip
latches and switch gates). Stage A senses the top plates directly and chops inside itself:
each I_DAC leg has a cascode to either plate, chosen by `chop` through the cascode gates. The
bank's write polarity swaps with it, so the chain's offset moves to fs/2. Each I_OUT leg has
two equal cascodes on its mirror node, one to the output and one to `vdd`, and is steered by
their gates alone, so no switch sits between the current source and the output. The legs run
into `vdd` from the first trip, each side's pulse starts a matched delay after its own trip,
and freeze ends both pulses together once the later side has been fully steered, so each pulse
ends on a flat top. The I_DAC and I_OUT cascodes reach one steering rail (`vsteer`, filtered
for each side and for I_DAC), and the I_OUT mirrors take `vbn` through a filter of their own
(`vbn_out`), which the I_DAC legs' switching does not reach within a stage. The design is
described in `doc/design_notes.rst`, and the review of its plan in `doc/design_review.rst`.

## 2. Results

Every analog block is hand-written SPICE on SG13G2 devices, simulated with junction
areas and estimated wire loads, and the conversion control runs in Icarus inside ngspice
through `d_cosim`. The V-T-V stage core `vtv_core` is drawn (section 2.1), and every
bench of the converter's and the core's sign-off configurations simulates its extracted
netlist with parallel fingers merged. A third configuration, `signoff/schematic.toml`,
runs the gain's mismatch on the schematic, as the specification asks (section 2.4). The
stage's gain rests on trip-time differences of picoseconds, so the stage and converter
benches run at `reltol=1e-4`.

The stage figures below come from the CI run described after the table (commit baf9fb5),
on the drawn core (extracted, fingers merged), except where a row names another run.

| Figure | Bench, corner, view | Value | Limit | State |
|---|---|---|---|---|
| V-T-V gain after trim | `vtv_trim`, tt / slow / fast, drawn | 1.984 / 2.055 / 2.003 (codes 4, 4, 5) | 1.94 to 2.06 | met |
| | `vtv_trim`, tt / slow / fast, schematic, earlier trim deck (commit 76f79c2) | 1.994 / 2.068 / 1.958 (code 3 at each) | 1.94 to 2.06 | missed at slow on the schematic by 0.008 |
| V-T-V gain before trim, 27 °C and 1.20 V | `vtv_trim`, tt / ss / ff process, drawn | 1.944 / 1.950 / 1.938 | 1.94 to 2.06 (stretch) | missed at ff by 0.002 |
| Stage A drift after trim | `vtv_trim`, slow / fast, drawn | +3.4 % / -0.9 % | ±1 % (stretch) | missed at slow |
| V-T-V gain mismatch, sigma/mean, stages A, B, C | `vtv_mismatch_chain`, tt, 20 seeds, schematic (section 2.4) | 0.557 %, 1.007 %, 0.616 % | under 0.8 % | open, B missed |
| V-T-V gain mismatch, sigma/mean, stage A | `vtv_mismatch`, tt, 20 seeds, drawn | 0.56 % | under 0.8 % | met |
| Lagging side steered before freeze | `vtv_trim`, tt / slow / fast, drawn | 1.08 / 1.04 / 1.15 ns | at least 0.75 ns (own row) | met |
| Leg currents at freeze | `vtv_trim`, slow / fast, drawn | 0.010 % / 0.027 % | at most 0.3 % (own row) | met |
| Leading leg at its pulse start against freeze | `vtv_trim`, slow / fast, drawn | +2.6 % / +1.8 % | printed | |
| I_OUT cascode V_DS - V_DSAT at freeze | `vtv_trim`, slow / fast, drawn | 0.48 / 0.60 V | at least 0.1 V (own row) | met |
| I_OUT mirror V_DS - V_DSAT at freeze | `vtv_trim`, slow / fast, drawn | 0.101 / 0.019 V | printed | |
| Steering rail droop over a conversion | `vtv_trim`, tt / slow / fast, drawn | 6.4 / 3.6 / 8.9 mV | at most 1 mV (own row) | open |
| I_OUT trim step's largest distance from the mean step, DC | `vtv_legs`, tt / slow / fast, drawn | 0.0046 / 0.0085 / 0.0044 of a step (mean step 1.90 / 1.81 / 1.91 % of code 3's current) | at most 0.25 (own row) | met |
| Trim span below and above the mid-range gain | `vtv_trim_span`, tt, drawn | 7.15 % / 7.13 % | at least 7 % (own rows) | met |
| Largest trim step | `vtv_trim_span`, tt, drawn | 2.29 % | at most 2.0 % (own row) | open |
| Stage C common-mode fall | `vtv_chain`, tt / slow / fast, drawn, one run a corner outside CI on this landing's circuits | 0.324 / 0.189 / 0.500 V | under 0.6 V (own row) | met |
| Stage gains A, B, C in the chain, code 3 | `vtv_chain`, tt / slow / fast, drawn, the same runs | 2.025, 1.998, 2.031 / 2.021, 1.996, 2.124 / 2.017, 1.935, 1.931 | within 3 % of `vtv_trim` (plan) | open, C at slow, B and C at fast |
| Top-plate parasitic beside C_S | `top_parasitic`, tt / slow / fast, drawn core in the bench | 194.1 / 191.7 / 195.6 fF | under 115 fF (own row) | open |
| Front-end settling, 7.5 ns window | `frontend_settle`, slow, drawn core in the bench | 0.073 LSB | under 0.1 LSB (own row) | met |

One `.ci/run` on a clean clone of commit eea34fa, with an empty HOME, stock ngspice and
nothing else running on this 8-core machine, took 90.0 minutes (`/usr/bin/time`) and
passed. The core's configuration ended SIGNOFF PASS: no DRC error, an LVS match,
`vtv_gain` and `trim_leg_dnl` met on the drawn core at every corner, and both planted
faults caught. The converter's configuration ended SIGNOFF OPEN with 13 of its 30 rows
met, and the schematic configuration SIGNOFF OPEN with 2 of its 3 rows met; every miss
is listed in `signoff/pending`.

The leading leg at its pulse start reads 2.6 % above its current at freeze at slow (24.4 %
on commit 20d387b, where the reading fell inside the output gate's turn-on kick, before
the delayed dump pull-downs). In the chain bench stage C reads 3.4 % above the trim bench
at slow and 3.6 % below it at fast, and inside the assembly
stage B reads below its row at 1.08 V and 85 °C with tt and ss devices (section 2.3). The converter's figures were recorded before the cascode-steered core, on
the circuits of an earlier landing, and are given in section 2.2.

### 2.1 Drawn stage core

`layout/vtv_core.py` draws `vtv_core` from the kit's PCells: 265.6 µm by 172.1 µm,
45,717 µm² (31,878 µm² before the redesign, which added the steering drivers, the
per-side rail filters and three decoupling capacitors; the delayed dump pull-downs of
section 2.3 added 1,364 µm²). The I_DAC, I_OUT and trim mirror
legs of both sides share one common-centroid array of 1 µm fingers with shorted dummies at
the row ends, and a `vss` track parts the two sides' drain tracks in every row. The output
and dump gate lines of a side are never routed side by side (0.11 fF between them), and no
steering gate line couples more than 1.69 fF to a net other than `vss` in the extraction
(each dump gate to `vdd`). `signoff run
signoff/vtv.toml --only drc,lvs` on this landing's layout finds no DRC error in the kit's
deck and an LVS match, and the planted missing via on a decoupling capacitor must fail LVS
in CI. Run alone on test shapes, the kit's deck marks a 5 µm Metal5 line 0.3 µm beside
a 50 µm plate under M5.f, but not two 50 µm plates 0.3 µm apart. So `make wide-space`
(`layout/wide_space.py`, in CI) judges the kit's rules on the space beside wide metal
(M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5) on every gap, within one polygon or
between two, and finds none too narrow on this landing's layout. The decoupling MIMs of
a column stand 2.0 µm apart for it, which leaves 0.8 µm between their Metal5 plates
against the 0.6 µm of Mn.f.

![Drawn V-T-V stage core](doc/vtv_core_layout.png)

### 2.2 Converter

The converter has not run to the end on the cascode-steered stage. In a check at tt on
the schematic of commit acfec84, whose I_DAC cascodes were 28 µm by 0.3 µm (`signoff sim
signoff/casvet.toml adc_dc --schematic`, stopped after 7 minutes), the trim search picked
code 6 and the first five codes of +0.307 V read 168, 167, 169, 167 and 168. The figures at the typical corner below
come from the circuits before the redesign. The recorded run on those circuits (commit
fdcb461) is marked landed, and the one before the
bootstrapped share switches, the power cuts and stage A's trip step from `vref` (commit
8228cae, with the bench at `reltol=1e-4`) is marked earlier. Both are cut to 24 measured
conversions.

| Figure | Bench, corner, run | Value | Limit | State |
|---|---|---|---|---|
| Mean code, 24 conversions of +0.307 V | `adc_dc`, tt, recorded, landed (earlier circuits) | 167.75 (ideal 166.80), error 0.954 LSB | within 1 LSB (64 conversions) | met on the earlier circuits; the present circuits fail this row at tt, slow and fast |
| | `adc_dc`, tt, recorded, earlier | 167.92, error 1.12 LSB | | |
| G1·K_EF realised (`ef_product`) | `adc_dc`, tt, recorded, landed | 0.916 (G1 7.66, k1 +0.2392, k2 -0.1214) | 0.87 to 1.04 | met in the recorded run, open in CI |
| | `adc_dc`, tt, recorded, earlier | 0.912 | | |
| Stage gains in place A, B, C | `adc_dc`, tt, recorded, landed | 1.952, 2.009, 1.969 | within 3 % of `vtv_trim`'s 1.993 | met |
| Analog power | `adc_dc`, tt, recorded, landed | 501.1 µW | under 500 µW | missed, open |
| | `adc_dc`, tt, recorded, earlier | 504.4 µW | | |
| Late flags, order violations | `adc_dc`, tt, recorded, landed | 0, 0 | 0, 0 | |
| Stage C common-mode fall, headroom at freeze | `adc_dc`, tt, recorded, landed | 0.197 V, 0.735 V | 0.6 V fall at slow (plan) | |
| Trim code, untrimmed gain | `adc_dc`, tt, recorded, landed | 3, 1.9929 | | |
| Run time | `adc_dc`, tt, recorded, landed, beside CI and other simulations | trim search 9.1 min, power-up 1.5 min, converter 85.2 min for 2.95 µs | 40 min for the whole bench (plan) | open |

The converter with the drawn cascode-steered core, run under `casvet_ctrl` at tt, slow and
fast with a +0.307 V differential DC input, read a mean code more than 1 LSB above the
ideal 166.80 in every run, so the present circuits fail the mean-code row at tt, slow and
fast. Those runs preceded the 0.70·vdd trip of stages B and C, the trim deck with stage C
and the delayed dump pull-downs, which have not run in the converter.

The power breakdown by block is in section 6 of the design notes.

### 2.3 Chain in the assembly

`benches/vtv_assembly.py` runs the three stages inside `casvet_core` (drawn core
extracted, fingers merged) under the logic's phases from kit buffers, at the code that
the trim procedure picks for the corner's process, and reads the second of two
conversions 100 ns apart in four runs of ±2.2 mV: stages A and B 0.5 ns after their
done, and stage C at its settled output, at the end of the bank's write. Its rows are in
`signoff/crossings/vtv_assembly.toml` at tt, slow, fast and twelve crossings, outside CI.
Each stage's dump cascode turns off one inverter after its output cascode turns on, and
stages B and C end their pulses 0.82 ns (tt) to 0.96 ns (slow) after the later one
starts. The figures below come from `signoff sim -j 1
signoff/crossings/vtv_assembly.toml vtv_assembly --corner C` on this landing's circuits,
one run a corner, with four to seven runs sharing this 8-core machine (23 to 28 minutes
each). The procedure picks code 4 for tt and ss devices and code 5
for ff devices; ff devices carry bcs passives and ss devices wcs except in the last two
rows.

| Corner | Stages A, B, C (1.94 to 2.06) | G1·K_EF (0.87 to 1.04) | Leg currents of B, C at freeze (at most 0.3 %) |
|---|---|---|---|
| tt | 1.984, 1.999, 1.958 | 0.927 | 0.03 %, 0.14 % |
| slow (ss, 1.08 V, -40 °C) | 1.969, 2.025, 2.000 | 0.960 | 0.21 %, 0.14 % |
| fast (ff, 1.32 V, 85 °C) | 2.031, 2.016, 1.965 | 0.975 | 0.08 %, 0.22 % |
| tt, 1.08 V, -40 °C | 1.980, 2.019, 1.971 | 0.941 | 0.13 %, 0.07 % |
| tt, 1.08 V, 85 °C | 1.954, 1.928, 1.938, B and C missed | 0.872 | 0.04 %, 0.27 % |
| tt, 1.32 V, -40 °C | 2.009, 2.001, 1.989 | 0.968 | 0.04 %, 0.08 % |
| tt, 1.32 V, 85 °C | 1.993, 1.986, 1.943 | 0.918 | 0.05 %, 0.17 % |
| ss, 1.08 V, 85 °C | 1.956, 1.934, 1.968, B missed | 0.890 | 0.03 %, 0.24 % |
| ss, 1.32 V, -40 °C | 2.015, 2.021, 2.013 | 0.992 | 0.21 %, 0.20 % |
| ss, 1.32 V, 85 °C | 1.990, 1.994, 1.966 | 0.931 | 0.04 %, 0.14 % |
| ff, 1.08 V, -40 °C | 2.032, 2.051, 1.994 | 1.008 | 0.18 %, 0.11 % |
| ff, 1.08 V, 85 °C | 2.000, 1.987, 1.946 | 0.922 | 0.03 %, 0.46 %, missed |
| ff, 1.32 V, -40 °C | 2.042, 2.026, 2.006 | 1.006 | 0.13 %, 0.20 % |
| ss devices, bcs passives, 1.08 V, -40 °C | 1.985, 2.028, 1.990 | 0.967 | 0.21 %, 0.13 % |
| ff devices, wcs passives, 1.32 V, 85 °C | 2.024, 2.010, 2.000 | 0.984 | 0.08 %, 0.20 % |

At every corner each stage's lagging side carries its whole leg at freeze, at least
0.36 ns before it, and stage A's leg currents match within 0.04 %. Stage B reads below
1.94 at 1.08 V and 85 °C with tt and ss devices, and stage C with tt devices there. Stage
C's leg currents differ by 0.46 % at ff, 1.08 V and 85 °C, where its outputs fall
furthest. The misses, their causes and the attempts are in section 9 of the design notes
and in `signoff/pending`.

### 2.4 Gain mismatch on the schematic

`signoff/schematic.toml` takes every block from its schematic and runs `python3
benches/vtv_assembly.py mismatch` at tt over the 20 fixed seeds of the specification's
row. Each seed converts once at each sign of a 4 mV residue inside `casvet_core` at the
untrimmed code 3, in one chop state, and each stage's gain is the slope between the two
signs (stage A from the top plates at start, each output 0.5 ns after its stage's done).
Its rows hold sigma/mean of each stage to under 0.8 %. In CI on commit eea34fa they
read 0.557 %, 1.007 % and 0.616 % for stages A, B and C, as the same deck did outside the
sign-off, so stage B's row is open (design notes, section 10, and `signoff/pending`).

The real-number model, the logic bench and flow, and the model's and the logic's planted
faults are not built yet. They are listed, with every unmet row, in `signoff/pending`,
which CI prints.

## 3. Running it

Two commands do all the set-up on a fresh machine with the tools of section 4. The
first runs the whole converter at the typical corner (trim search, a coarse power-up,
then 68 conversions of a +0.307 V differential DC input) and prints its codes and
figures. The second runs the tests, draws the stage core, checks its space beside
wide metal, extracts it, runs the sign-off configurations (the core's beside the other
two, which run one after the other), then prints the list of open items.

```
make adc
make test
```

`make adc CORNER=slow` runs another corner. The converter bench stops at its 10-minute
limit in `signoff/casvet.toml`, so a run to the end needs that limit raised for about
three and a half hours. `make trim` runs the trim procedure alone, and `make chain` runs
the three stages with stand-in nodes at the converter's timing. `make layout` draws the
stage core into `build/gds/vtv_core.gds`, `make wide-space` checks its space beside
wide metal, `make extract` extracts it and merges its parallel fingers, and `make
layout-png` renders `doc/vtv_core_layout.png`. `make crossings` runs each block's shortest bench at the crossing conditions of
`doc/crossings.rst` and the chain in the assembly at its fifteen corners (each of those
took 9.1 to 10.8 minutes with four running side by side on this 8-core machine), and `BENCHES="..."`
limits it to some benches, for example `BENCHES=vtv_assembly`. `make assembly
CORNER=ff_1v08_85c` runs the chain in the assembly at one of its corners.

## 4. Tools

The project needs these tools, all on the `chip` machine image: ngspice 45 with
XSPICE `d_cosim` and its Icarus shim (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, KLayout's Python
module in `$PYTHON_EXE` (with Magic and netgen, which `signoff` calls), and `signoff`.

`signoff` is the project's sign-off command. It runs the benches of each configuration
in `signoff/` at the typical, slow and fast corners, with fixed-seed mismatch where a row
asks for it, and holds each figure to the specification's limits, which are locked in
`signoff/casvet.limits.toml` and, for the drawn stage core, `signoff/vtv.limits.toml`.
The drawn core also passes the kit's DRC, LVS against its schematic and extraction. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. Where the kit's DRC deck
leaves a rule's case unmarked, an own check in `make test` stands in: `make wide-space`
for the space beside wide metal. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, `signoff/pending`, which CI prints.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the assembly `casvet_core` |
| `layout/` | KLayout script of the stage core, its extraction and the finger merge |
| `rtl/` | Conversion control in SystemVerilog |
| `benches/` | ngspice decks and bench scripts |
| `casvet/` | Python measurements, the trim procedure and the crossing runs |
| `signoff/` | Sign-off configurations of the converter, the drawn core and the schematic, the locked limits and the open items |
| `tests/` | pytest tests of the measurement code, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | Design review, design notes, crossing runs and the drawn core's plot |
