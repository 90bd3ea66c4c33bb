# Abatau delay channel

Abatau is a self-calibrating analog fine true-time-delay channel for the receive side of a wearable ultrasound patch, on SKY130. It delays a differential echo by 0 to 187.5 ns in 16 codes of 12.5 ns, one sixteenth of the 5 MHz centre period. Four binary stages of 8, 4, 2 and 1 gm-C all-pass sections each switch between a plain reference path and a delay path, so the delay holds across the band. At start-up a StrongARM latch and a successive-approximation search in SystemVerilog tune every section's transconductance through a 6-bit current DAC.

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

RESULTS_TABLE

## 3 Use

Two commands do all the set-up on a fresh machine of this kind, from the project root with `../shared` beside it:

| Purpose | Command |
|---|---|
| main job: the channel at tt, with its calibrated code and 16 delays | `make setup channel` |
| the tests and the whole sign-off, as CI runs them | `bash .ci/run` |

`.ci/run` installs the Debian and PyPI packages it uses, builds the logic, runs pytest (`make test`), then `signoff run signoff/ttd.toml` and prints the pending list. `make channel CORNER=ss_1v7_0c` runs another corner.

The project needs these tools of the machine image: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; ttd_channel.spice holds the analog core and the top |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches of the sign-off |
| ttd/ | Python readers: delay, group delay, gain, THD, noise, loop gain |
| tests/ | pytest tests of the readers; test inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes |
