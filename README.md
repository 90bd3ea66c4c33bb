# Abatau delay channel

Abatau is a self-calibrating analog fine true-time-delay channel for the receive side of a wearable ultrasound patch, on SKY130. It delays a differential echo by 0 to 187.5 ns in 16 codes of 12.5 ns, one sixteenth of the 5 MHz centre period. Four binary stages of 8, 4, 2 and 1 gm-C all-pass sections each switch between a plain reference path and a delay path, so the delay holds across the band. At start-up a StrongARM latch and a successive-approximation search in SystemVerilog tune every section's transconductance through a 6-bit current DAC. The 8-unit stage with its switches is drawn by a klayout.db script, and every channel bench simulates its extraction.

## 1 Block diagram

```
inp,inn -> B0 (x0.5, swap) -> S8 -> B1 -> S4 -> B2 -> S2 -> B3 -> S1 -> SF -> outp,outn (2 pF a side)
                               |
                               +-> latch <- lclk        S_n: SPDT -> reference | n sections -> SPDT
                                     |
                                     +-> ttd_cal (Icarus via d_cosim) -> bias code -> DAC -> vtune
bias reference (constant gm, start-up, VCM 1.25 V) -> DAC, buffers, followers
```

## 2 Results

The table below gives the locked rows with the redesigned circuits. The 8-unit stage is simulated from its layout's extraction (capacitance only) in every channel bench, and the other blocks from their schematics, with wire loads in S4, S2 and S1 generated from that extraction. The figures come from `bash .ci/run` in a clean clone of commit c18454c with an empty HOME on 2026-12-22 (SIGNOFF OPEN for ttd, SIGNOFF PASS for ttd_stage8, exit 0), which took 62 minutes on 8 cores, 53 of them in the spec group (3168 s); they equal those of the earlier run of commit 9e60825, whose circuits are the same. The channel bench took 22.5, 32.0 and 20.3 minutes at tt, ss_1v7_0c and ff_1v9_85c on one thread each, and KLU (in the transient, sweep, THD and stability decks) halves a mismatch sample to about 8 minutes. The stage8 figures come from the same run (signoff/ttd_stage8.toml, bench stage8). That wall time is still over the 60 minutes that CI is meant to stay under, by 2; see "Open limits and attempts" (doc/), section 5. Rows not yet met stand, with their reasons, in `signoff/pending`, and "Open limits and attempts" (doc/) records the attempts on them, the calibration with mismatch (22 of 50 samples run: 3 of 10 over 5 ns at tt, all 10 over at ff_1v9_0c) and the fast-corner calibration fault, both traced to the section's common-mode loop.

| Row | Limit | tt | ss_1v7_0c | ff_1v9_85c | Status |
|---|---|---|---|---|---|
| function_tt, function (code-15 delay error, transient) | 5 ns | 1.11 ns | 0.96 ns | 16.99 ns | pending at ff_1v9_85c |
| cal_time | 10 us | 7.50 us | 7.50 us | 7.50 us | met |
| cal_delay (worst code, phase delay at 5 MHz) | 5 ns | 0.38 ns | 1.76 ns | 18.14 ns | pending at ff_1v9_85c |
| gd15_variation | 12 % | 10.74 % | 9.86 % | 9.01 % | met |
| gain_spread | 1.0 dB | 0.21 dB | 0.40 dB | 0.76 dB | met |
| power (tt only) | 5 mW | 5.22 mW | 7.68 mW | 6.28 mW | pending |
| thd | -36 dBc | -50.4 dBc | -51.0 dBc | -51.7 dBc | met |
| noise | 600 uVrms | 575.9 uVrms | 611.9 uVrms | 600.7 uVrms | pending at ss_1v7_0c and ff_1v9_85c |
| mismatch_delay (30 samples, tt only) | 5 ns | 9.06 ns in sample 27, 5.83 ns in sample 1, 0.23 to under 5 ns in the other 28 | | | pending |
| latch_offset (30 samples, tt only) | 1 ns | latch unchanged from the first cut (0.70 ns) | | | met |
| section_cmfb_stability | 60 deg | 63.8 deg | 65.3 deg | no value at code 63 | pending at ff_1v9_85c |
| buffer_stability, buffer_cmfb_stability | 60 deg | 90.4, 76.9 deg | 90.3, 76.9 deg | no value (bench stops on the section loop) | pending at ff_1v9_85c |
| bias_startup | 2 us | 1.24 us | 1.78 us | 0.75 us | met |
| code_drift (own row, calibrated code against benches/calibrated_codes.txt) | 1 code | 0 | 0 | 0 | met |
| stage8_gain_match (extracted ttd_stage8) | 1.0 dB | 0.067 dB | 0.178 dB | 0.194 dB | met |
| ttd_stage8 DRC (KLayout and Magic) and LVS | | clean, match | | | met |
| model_agreement, dynamic_range (stretch) | 3 %, 44 dB | | | | pending, model not built |
| logic_bench, logic_reset, flow rows | | | | | pending, not built |

The calibration settles at bias code 18 at tt, 58 at ss_1v7_0c and 8 at ff_1v9_85c. After calibration the stages are within 0.28 ns of n/8 of S8 at tt (stage errors -0.06, -0.15 and -0.28 ns for S1, S2 and S4) and within 0.56 ns at ff_1v9_85c. The stage8 figures come from `signoff sim signoff/ttd_stage8.toml stage8 --corner C` on the same sources.

The drawn 8-unit stage measures 1580.8 x 69.45 um (109,800 um2), with 10.26 pF of extracted wiring in all, most of it between the supplies. Its picture is doc/ttd_stage8_layout.png, made by `make layout-picture`.

![ttd_stage8 layout](doc/ttd_stage8_layout.png)

## 3 Use

Two commands do all the set-up on a fresh machine of this kind, from the project root with `../shared` beside it:

| Purpose | Command |
|---|---|
| main job: the channel at tt, with its calibrated code and 16 delays | `make setup channel` |
| the tests and the whole sign-off, as CI runs them | `bash .ci/run` |

`.ci/run` installs the Debian and PyPI packages it uses, builds the logic and the layout, runs pytest (`make test`), then `signoff run` on signoff/ttd.toml and signoff/ttd_stage8.toml, and prints the pending list. `make channel CORNER=ss_1v7_0c` runs another corner.

Design runs that are too long for CI are make targets, and their results are recorded in doc/.

| Target | What it runs |
|---|---|
| `make calibrated-codes` | the channel at the three corners, then writes benches/calibrated_codes.txt and benches/typical_code.spice |
| `make wire-estimates` | extracts the drawn stage and writes the wire loads of S4, S2 and S1 |
| `make crossings` | each block's short bench at the five crossings (design/crossings.toml) |
| `make calibration-mismatch` | calibration and the code delays in one mismatch draw, 30 samples at tt and 10 at ss_1v7_85c and ff_1v9_0c |
| `make reverse-order` | THD and noise with the stages in order 1, 2, 4, 8 |
| `make layout-picture` | doc/ttd_stage8_layout.png |

The project needs these tools of the machine image: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, Magic and Netgen (through `signoff`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; ttd_channel.spice holds the analog core and the top |
| layout/ | klayout.db script of the 8-unit stage (`make layout`, GDS under build/gds) |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches of the sign-off |
| ttd/ | Python readers and bench helpers: delay, group delay, gain, THD, noise and its breakdown, loop gain, calibrated codes |
| tests/ | pytest tests of the readers and the logic; test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (ttd.toml, ttd_stage8.toml), the locked limits and the pending list |
| design/ | design configurations of the crossings and of calibration with mismatch, outside CI |
| doc/ | design review table, design notes |

## 5 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan reviews, their fixes and the runs that cover them |
| doc/open_limits.rst | rows not met yet, with each attempt, its figure and its run |
| doc/design_failures.rst | failures met while building the first cut, with cause and fix |
