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
run of `.ci/run` on a clean clone of this landing's circuits and benches (commit 9a701d9)
on this 8-core machine. The converter run takes about two hours a corner, beyond its
60-minute limit in CI, so its figures come from runs of the same bench outside CI
(`signoff sim signoff/casvet.toml adc_dc --corner tt` with the limit raised), marked
recorded. One of them was cut to 24 measured conversions so that it ended within the
session, and the mean code of the full run is taken over the conversions it had logged.

The stage and front-end figures are given in the table below.

| Figure | Bench, corner, run | Value | Limit | State |
|---|---|---|---|---|
| V-T-V gain after trim | `vtv_trim`, tt / slow / fast, CI | 2.003 / 2.065 / 2.296 (code 3 at each) | 1.94 to 2.06 | met at tt, open at slow and fast |
| V-T-V gain before trim, 27 °C and 1.20 V | `vtv_trim`, tt / ss / ff process, CI | 2.002 / 1.991 / 2.007 | 1.94 to 2.06 (stretch) | met |
| V-T-V gain at ±0.6 mV after trim | `vtv_trim`, tt / slow / fast, CI | 2.008 / 2.150 / 2.334 | | |
| V-T-V gain mismatch, sigma/mean | `vtv_mismatch`, tt, 20 seeds, CI | 0.54 % | under 0.8 % | met |
| Stage gains A, B, C at code 3, stand-in nodes | `vtv_chain`, tt, `signoff sim` | 2.069, 2.050, 2.091 (A at ±0.3 mV: 2.23) | | |
| Stage C common-mode fall, headroom | `vtv_chain`, tt, `signoff sim` | 0.237 V, 0.680 V | 0.6 V fall at slow (plan) | |
| Top-plate parasitic beside C_S | `top_parasitic`, tt / slow / fast, CI | 193.3 / no figure / 198.7 fF | under 115 fF (own row) | open |
| Front-end settling, 7.5 ns window | `frontend_settle`, tt / slow / fast, CI | 0.037 / 0.322 / 0.008 LSB | under 0.1 LSB (own row) | open at slow |
| Bank share settling | `bank_share`, tt / slow / fast, CI | 2.51 / 26.8 / 0.80 ns | under 4 ns (own row) | open at slow |

The converter figures at the typical corner are given in the table below.

| Figure | Bench, corner, run | Value | Limit | State |
|---|---|---|---|---|
| Mean code, 64 conversions of +0.307 V | `adc_dc`, tt, recorded, first 48 of the 64 measured conversions (the run had not ended when this was written) | 167.90 (ideal 166.80), error +1.10 LSB | within 1 LSB | open (CI gives no figure) |
| Mean code, 24 conversions | `adc_dc`, tt, recorded, bench cut to 24 measured conversions | 167.92, error 1.12 LSB | within 1 LSB (for 64) | missed |
| G1·K_EF realised (`ef_product`) | `adc_dc`, tt, recorded, 24 conversions | 1.038 (G1 8.58, k1 +0.2392, k2 -0.1210) | 0.87 to 1.04 | met in the recorded run, open in CI |
| Stage gains in place A, B, C | `adc_dc`, tt, recorded, 24 conversions | 2.124, 2.027, 1.979 | within 3 % of `vtv_trim`'s 2.003 | A 6 % high, open |
| Analog power | `adc_dc`, tt, recorded, 24 conversions | 504 µW | under 500 µW | missed, open |
| Late flags, order violations | `adc_dc`, tt, recorded, 24 conversions | 0, 0 | 0, 0 |  |
| Stage C common-mode fall, headroom at freeze | `adc_dc`, tt, recorded, 24 conversions | 0.214 V, 0.705 V | 0.6 V fall at slow (plan) |  |
| Trim code, untrimmed gain | `adc_dc`, tt, recorded | 3, 2.0019 |  |  |
| Run time on one core | `adc_dc`, tt, recorded, 24 conversions | trim search 9 min, power-up 0.4 min, converter 46 min | 40 min for 68 conversions (plan) | open |

The real-number model, the drawn V-T-V core, the logic bench and flow, and the planted
faults are not built yet. They are listed, with every unmet row, in `signoff/pending`,
which CI prints.

## 3. Running it

Two commands do all the set-up on a fresh machine with the tools of section 4. The
first runs the whole converter at the typical corner (trim search, a coarse power-up,
then 68 conversions of a +0.307 V differential DC input) and prints its codes and
figures. The second runs the tests, then the sign-off, then prints the list of open
items.

```
make adc
make test
```

`make adc CORNER=slow` runs another corner. `make trim` runs the trim procedure alone,
and `make chain` runs the three stages with stand-in nodes at the converter's timing.

## 4. Tools

The project needs these tools, all on the `chip` machine image: ngspice 45 with
XSPICE `d_cosim` and its Icarus shim (`ivlng`), Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`.

`signoff` is the project's sign-off command. It runs the benches of each configuration
in `signoff/` at the typical, slow and fast corners, with fixed-seed mismatch where a row
asks for it, and holds each figure to the specification's limits, which are locked in
`signoff/casvet.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the assembly `casvet_core` |
| `rtl/` | Conversion control in SystemVerilog |
| `benches/` | ngspice decks and bench scripts |
| `casvet/` | Python measurements and the trim procedure |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests of the measurement code, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | Design review and design notes |
