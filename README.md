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

The table below gives the locked rows with the exponential DAC, the 90 uA line buffers and Cf cut by the drawn wiring. The 8-unit stage is simulated from its layout's extraction (capacitance only) in every channel bench, and the other blocks from their schematics, with wire loads in S4, S2 and S1 generated from that extraction. The figures come from `time bash .ci/run` in a clean clone of commit aef8b3d with an empty HOME on 2026-12-23, alone on an 8-core machine: green, SIGNOFF PASS for signoff/ttd.toml (22 of 22 rows) and for signoff/ttd_stage8.toml, in 35.3 minutes and 156.0 CPU minutes (150.7 user, 5.3 system). That is over the budget of 120 CPU minutes and the 30-minute aim ("CI time", in doc/, section 5). The channel bench took 8.3, 15.2 and 11.7 minutes at tt, ss_1v7_0c and ff_1v9_85c on one thread each. Items not yet built stand, with their reasons, in `signoff/pending`, and "Open limits and attempts" (doc/) records the attempts and the calibration with mismatch. The datasheet (doc/datasheet.rst) gives the figures of this run, and its typical curves still show the earlier design with the linear DAC.

| Row | Limit | tt | ss_1v7_0c | ff_1v9_85c | Status |
|---|---|---|---|---|---|
| function_tt, function (code-15 delay error, transient) | 5 ns | 1.98 ns | 1.06 ns | 1.78 ns | met |
| cal_time | 10 us | 7.50 us | 7.50 us | 7.50 us | met |
| cal_delay (worst code, phase delay at 5 MHz) | 5 ns | 0.34 ns | 0.62 ns | 0.57 ns | met |
| gd15_variation | 12 % | 11.00 % | 10.36 % | 11.55 % | met |
| gain_spread | 1.0 dB | 0.01 dB | 0.43 dB | 0.59 dB | met |
| power (tt only) | 5 mW | 4.63 mW | 5.87 mW | 4.95 mW | met |
| thd | -36 dBc | -48.2 dBc | -50.6 dBc | -48.2 dBc | met |
| noise | 600 uVrms | 514.9 uVrms | 556.9 uVrms | 516.9 uVrms | met |
| mismatch_delay (30 samples, tt only) | 5 ns | 1.71 ns worst (sample 1), all 30 samples under 5 ns | | | met |
| latch_offset (30 samples, tt only) | 1 ns | 0.70 ns | | | met |
| section_cmfb_stability | 60 deg | 79.2 deg | 81.5 deg | 78.4 deg | met |
| buffer_stability, buffer_cmfb_stability (B0 and B1 loaded by S8 on its reference path) | 60 deg | 90.9, 76.0 deg | 90.6, 76.0 deg | 91.0, 78.1 deg | met |
| bias_startup | 2 us | 1.19 us | 1.86 us | 1.02 us | met |
| code_drift (own row, calibrated code against benches/calibrated_codes.txt) | 1 code | 0 | 0 | 0 | met |
| stage8_gain_match (extracted ttd_stage8) | 1.0 dB | 0.012 dB | 0.175 dB | 0.331 dB | met |
| ttd_stage8 DRC (KLayout and Magic) and LVS | | clean, match | | | met |
| model_agreement (code-15 delay, model against transistors) | 3 % | 0.81 % | 0.97 % | 0.63 % | met |
| dynamic_range (stretch, model) | 44 dB | 35.2 dB | 35.4 dB | 33.6 dB | unmet, a stretch row that gates nothing |
| logic_bench, logic_reset (Icarus, once) | 0, 0 | 0 cases missed, 0 unknown outputs | | | met |
| flow_setup_slack, flow_hold_slack, flow_violations (stock OpenROAD flow, sky130hd, worst of slow and fast, 5 % derate) | 0 ns, 0 ns, 0 | 74.57 ns, 0.163 ns, 0 | | | met |

The design runs before it (`signoff sim signoff/ttd.toml BENCH --corner C` on the circuits of commit a897240) gave the same channel and noise figures.

The buffer rows do not cover B0 with S8 on its delay path, as in calibration and at codes 8 to 15. With S8's select high and B1 on its output, B0's common-mode loop has less margin, below the rows' 60 degrees at ss_1v7_0c and at tt at bias code 63, and stays stable on either path (schematic, S8 extracted; run C and its table in the datasheet, section 5).

The bias code is set once after each release of rst_n and held, and it does not follow temperature or supply. A code set at ff_1v9_85c and held while the die cools to 0 C fails the 5 ns delay row (an estimate from the crossing runs, datasheet section 7), so calibration must be run again (rst_n pulsed, with the tone and clk present) after the temperature or supply changes. The clk edge must lie on the tone's rising zero crossing at the pins. The 1.5 ns either side that the datasheet allows is an estimate for the three sign-off corners from the function row at tt, not a run, and at ff, 1.9 V, 0 C an edge 1.5 ns early fails the 5 ns delay row, so there the tolerance early is smaller and not yet known. The delay figures assume 1 ns from clk to the latch clock in the logic, the d_cosim default that the decks leave in place (datasheet, sections 4 and 7).

The DAC's transfer is exponential. Each code raises the sections' tail current by the same share, 3.68 to 3.77 % at tt over a span of 10.1 (dac_transfer bench), because a section's delay moves only as the tail current to the power 0.25 to 0.4: a linear DAC gave the search a step of 3 to 4 ns of the 8-unit stage at the fast corner and ran out of codes at the slow-hot one. Bits b5 to b3 are an exponent that switches cumulative PMOS groups of 28 to 192 units, and bits b2 to b0 a mantissa that takes fingers out of the vtune diode, so the mantissa acts on the diode and not on PMOS units. No idle current is steered. The calibration settles at bias code 29 at tt, 51 at ss_1v7_0c and 8 at ff_1v9_85c, and the 8-unit stage reaches 100 ns at codes 11 and 53 at the crossings ff_1v9_0c and ss_1v7_85c. One code moves the 8-unit stage by 0.9 to 1.3 ns at every corner, and the RMS delay error over the 16 codes is 1.54, 2.86 and 2.72 % of a step at tt, ss_1v7_0c and ff_1v9_85c. After calibration the stages are within 0.31 ns of n/8 of S8 at tt (stage errors 0.08, 0.19 and 0.31 ns for S1, S2 and S4), and within 0.60 and 0.05 ns at ss_1v7_0c and ff_1v9_85c.

The channel draws 2.57 mA at tt (4.63 mW). The power_split bench gives its branches from the operating point at the calibrated code, in the table below (`signoff sim signoff/ttd.toml power_split --corner tt`).

| Branch | Current at tt |
|---|---|
| 15 sections (S8, S4, S2, S1), 132 uA each | 1977 uA |
| B0 | 95 uA |
| B1 to B3 | 290 uA |
| output followers | 78 uA |
| bias core, VCM and the 60 uA DAC reference | 88 uA |
| DAC groups and vtune diode | 42 uA |
| total | 2570 uA |

The drawn 8-unit stage measured 1376.8 x 69.46 um (95,630 um2) with 9.39 pF of extracted capacitance in all before Cf was cut, and 93,081 um2 with 9.32 pF after it (the capacitors of build/extracted/ttd_stage8.spice from `make wire-estimates`), most of it between the supplies. Its picture is doc/ttd_stage8_layout.png, made by `make layout-picture`.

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
| `make datasheet-plots` | the datasheet's typical curves (doc/datasheet/) from the run folder of `signoff run signoff/ttd.toml` |
| `make model-records` | the Verilog-A channel with the fitted parameters of the same run folder: delay and group delay against frequency for all codes, THD against input level at codes 0, 8 and 15, the output noise spectrum and the dynamic range at each corner (doc/model_records.rst and the datasheet's THD curve) |

The project needs these tools of the machine image: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, Magic and Netgen (through `signoff`), OpenVAF, OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; ttd_channel.spice holds the analog core and the top |
| layout/ | klayout.db script of the 8-unit stage (`make layout`, GDS under build/gds) |
| rtl/ | calibration logic and its d_cosim wrapper |
| flow/ | stock OpenROAD flow of the calibration logic on sky130hd (`bash flow/ttd_cal.sh`, results under build/flow) |
| models/ | Verilog-A models of the section, the buffer and the followers, and the model channel that composes them |
| benches/ | ngspice decks and the command benches of the sign-off; logic_tb.sv, the self-checking bench of the calibration logic around a channel model (run by logic.py) |
| ttd/ | Python readers and bench helpers: delay, group delay, gain, THD, noise and its breakdown, loop gain, calibrated codes |
| tests/ | pytest tests of the readers and the logic; test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (ttd.toml, ttd_stage8.toml), the locked limits and the pending list |
| design/ | design configurations of the crossings and of calibration with mismatch, outside CI |
| doc/ | design review table, design notes |

## 5 Documents

| Document | Contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | datasheet: pins, operating conditions, electrical characteristics, power, calibration timing and layout of the sign-off run of commit aef8b3d, with typical curves of the earlier design of commit f452b78 |
| doc/model_records.rst | the model's long records at each corner, generated by `make model-records` |
| doc/design_review.rst | findings of the plan reviews, their fixes and the runs that cover them |
| doc/open_limits.rst | rows not met yet, with each attempt, its figure and its run |
| doc/design_failures.rst | failures met while building the first cut, with cause and fix |
| doc/ci_time.rst | CPU and wall time of a CI run, where it goes, and the figures before and after each change |
