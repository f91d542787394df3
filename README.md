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

The error feedback realises NTF(z) = 1 − G1·K_EF·(2z⁻¹ − z⁻²) with G1·K_EF = 0.95.
Each V-T-V stage is the matched core `vtv_core` (I_DAC and I_OUT legs with their cascodes,
trim legs, steering and precharge) and its timing `vtv_timing` (detectors, trip latches and
switch gates). Stage A senses the top plates directly and chops inside itself: each I_DAC
leg has a cascode to either plate, chosen by `chop` through the cascode gates, and the
detectors follow the plates through switches that carry no current. The bank's write
polarity swaps with it, so the chain's offset moves to fs/2. The I_OUT legs start at the
first trip and are steered to their output or to vdd, so each output pulse is a clean
steering of a running current. The design is described in `doc/design_notes.rst`, and
the review of its plan in `doc/design_review.rst`.

## 2. Results

Every analog block is hand-written SPICE on SG13G2 devices, simulated as a schematic
with junction areas and estimated wire loads, and the conversion control runs in Icarus
inside ngspice through `d_cosim`. Nothing is drawn yet, so every figure below is from
the schematic. The figures marked CI come from `signoff run signoff/casvet.toml` in one
run of `.ci/run` on a clean clone of this landing (commit 3e27451, after which only
documents changed) on this 8-core machine. Figures marked
`signoff sim` come from that command at one corner.

The stage's gain rests on trip-time differences of picoseconds, so the stage and
converter benches run at `reltol=1e-4`. At that tolerance the converter bench needs about
three and a half hours a corner, so CI stops it at 40 minutes and its rows stay open. Its
figures come from runs of the same bench outside CI (`signoff sim signoff/casvet.toml
adc_dc --corner tt` with the limit raised and the bench cut to 24 measured conversions),
marked recorded, and each names the circuits it ran on.

The stage and front-end figures are given in the table below.

| Figure | Bench, corner, run | Value | Limit | State |
|---|---|---|---|---|
| V-T-V gain after trim | `vtv_trim`, tt / slow / fast, CI | 1.993 / 2.009 / 2.076 (code 3 at each) | 1.94 to 2.06 | met at tt and slow, open at fast |
| V-T-V gain before trim, 27 °C and 1.20 V | `vtv_trim`, tt / ss / ff process, CI | 1.993 / 1.996 / 1.996 | 1.94 to 2.06 (stretch) | met |
| V-T-V gain at ±0.6 mV after trim | `vtv_trim`, tt / slow / fast, CI | 2.042 / 1.991 / 2.089 | | |
| V-T-V gain mismatch, sigma/mean | `vtv_mismatch`, tt, 20 seeds, CI | 0.28 % | under 0.8 % | met |
| Stage gains A, B, C at code 3, stand-in nodes | `vtv_chain`, tt, `signoff sim` (Gear, before the tolerance change) | 2.083, 2.022, 2.062 (A at ±0.3 mV: 2.31) | | |
| Stage C common-mode fall, headroom | `vtv_chain`, tt, `signoff sim` (as above) | 0.236 V, 0.681 V | 0.6 V fall at slow (plan) | |
| Top-plate parasitic beside C_S | `top_parasitic`, tt / slow / fast, CI | 166.1 / 165.8 / 171.9 fF | under 115 fF (own row) | open |
| Front-end settling, 7.5 ns window | `frontend_settle`, tt / slow / fast, `signoff sim` after the CI run, with the sampling driver matched to the assembly's buf_1 (CI with the earlier buf_4: 0.037 / 0.322 / 0.008) | 0.038 / 0.339 / 0.008 LSB | under 0.1 LSB (own row) | open at slow |
| Bank share settling | `bank_share`, tt / slow / fast, CI | 1.30 / 2.46 / 0.94 ns | under 4 ns (own row) | met |

The converter figures at the typical corner are given in the table below. The recorded
run on this landing's circuits (commit fdcb461) is marked landed, and the one before the
bootstrapped share switches, the power cuts and stage A's trip step from `vref` (commit
8228cae, with the bench at `reltol=1e-4`) is marked earlier. Both are cut to 24 measured
conversions.

| Figure | Bench, corner, run | Value | Limit | State |
|---|---|---|---|---|
| Mean code, 24 conversions of +0.307 V | `adc_dc`, tt, recorded, landed | 167.75 (ideal 166.80), error 0.954 LSB | within 1 LSB (64 conversions) | met in the recorded run, open in CI |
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

The power breakdown by block is in section 6 of the design notes.

The real-number model, the drawn V-T-V core, the logic bench and flow, and the planted
faults are not built yet. They are listed, with every unmet row, in `signoff/pending`,
which CI prints.

## 3. Running it

Two commands do all the set-up on a fresh machine with the tools of section 4. The
first runs the whole converter at the typical corner (trim search, a coarse power-up,
then 68 conversions of a +0.307 V differential DC input) and prints its codes and
figures. The second runs the tests, draws and extracts the stage core, runs both
sign-off configurations side by side, then prints the list of open items.

```
make adc
make test
```

`make adc CORNER=slow` runs another corner. The converter bench stops at its 10-minute
limit in `signoff/casvet.toml`, so a run to the end needs that limit raised for about
three and a half hours. `make trim` runs the trim procedure alone, and `make chain` runs
the three stages with stand-in nodes at the converter's timing. `make layout` draws the
stage core into `build/gds/vtv_core.gds`, `make extract` extracts it and merges its
parallel fingers, and `make layout-png` renders `doc/vtv_core_layout.png`. `make
crossings` runs each block's shortest bench at the crossing conditions of
`doc/crossings.rst` (about an hour), and `BENCHES="..."` limits it to some benches.

## 4. Tools

The project needs these tools, all on the `chip` machine image: ngspice 45 with
XSPICE `d_cosim` and its Icarus shim (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, KLayout's Python
module in `$PYTHON_EXE` (with Magic and netgen, which `signoff` calls), and `signoff`.

`signoff` is the project's sign-off command. It runs the benches of each configuration
in `signoff/` at the typical, slow and fast corners, with fixed-seed mismatch where a row
asks for it, and holds each figure to the specification's limits, which are locked in
`signoff/casvet.limits.toml` and, for the drawn stage core, `signoff/vtv.limits.toml`.
The drawn core also passes the kit's DRC, LVS against its schematic and extraction. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the assembly `casvet_core` |
| `layout/` | KLayout script of the stage core, its extraction and the finger merge |
| `rtl/` | Conversion control in SystemVerilog |
| `benches/` | ngspice decks and bench scripts |
| `casvet/` | Python measurements, the trim procedure and the crossing runs |
| `signoff/` | Sign-off configurations of the converter and the drawn core, the locked limits and the open items |
| `tests/` | pytest tests of the measurement code, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | Design review, design notes, crossing runs and the drawn core's plot |
