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

The table below gives the locked rows with the first-cut transistor circuits. Every figure comes from the schematic, since no layout is drawn yet. They were made by `bash .ci/run` (`signoff run signoff/ttd.toml`) in a clean clone of commit 335f82a with an empty HOME on 2026-12-21, which ended in SIGNOFF OPEN after 30 minutes on 8 cores; the circuits and benches have not changed since. Rows not yet met stand, with their reasons, in `signoff/pending`, and doc/open_limits.rst records the attempts on them.

| Row | Limit | tt | ss_1v7_0c | ff_1v9_85c | Status |
|---|---|---|---|---|---|
| function_tt, function (code-15 delay error, transient) | 5 ns | 0.82 ns | 2.41 ns | 0.33 ns | met |
| cal_time | 10 us | 7.60 us | 7.60 us | 7.60 us | met |
| cal_delay (worst code, phase delay at 5 MHz) | 5 ns | 2.66 ns | 3.56 ns | 2.22 ns | met |
| gd15_variation | 12 % | 9.71 % | 9.51 % | 9.26 % | met |
| gain_spread | 1.0 dB | 0.45 dB | 1.15 dB | 3.74 dB | pending |
| power (tt only) | 5 mW | 4.51 mW | | | met |
| thd | -36 dBc | -53.1 dBc | -55.4 dBc | -69.4 dBc | met |
| noise | 600 uVrms | 774 uVrms | 706 uVrms | 760 uVrms | pending |
| mismatch_delay (30 samples, tt only) | 5 ns | 5.21 ns, 2 samples over | | | pending |
| latch_offset (30 samples, tt only) | 1 ns | 0.70 ns | | | met |
| section_cmfb_stability | 60 deg | 80.0 deg | 91.4 deg | 73.4 deg | met |
| buffer_stability | 60 deg | 85.8 deg | 85.6 deg | 85.8 deg | met |
| buffer_cmfb_stability | 60 deg | 61.7 deg | 61.3 deg | 65.3 deg | met |
| bias_startup | 2 us | 1.49 us | 1.55 us | 1.50 us | met |
| model_agreement, dynamic_range (stretch) | 3 %, 44 dB | | | | pending, model not built |
| logic_bench, logic_reset, flow rows | | | | | pending, not built |

The calibration settles at bias code 24 at tt, 53 at ss_1v7_0c and 22 at ff_1v9_85c. The channel bench, the longest run, took 9.2 minutes on one thread at tt (`make channel`, same sources).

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
