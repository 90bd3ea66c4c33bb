=================================
Abatau delay channel datasheet
=================================

1 Description and features
==========================

Abatau is a self-calibrating analog fine true-time-delay channel for the
receive side of a wearable ultrasound patch, on SKY130. It delays a
differential echo by 0 to 187.5 ns in 16 codes of 12.5 ns, one sixteenth of
the 5 MHz centre period. Four binary stages of 8, 4, 2 and 1 gm-C all-pass
sections each switch between a plain reference path and a delay path, so the
delay holds across the band instead of being a phase that is right at one
frequency. At start-up a StrongARM latch and a successive-approximation
search tune the transconductance of every section through a 6-bit current
DAC, so that each section delays the 5 MHz tone by 12.5 ns.

The channel has the following features:

- 16 delay codes of 12.5 ns, delay read as the phase delay at 5 MHz against
  code 0.
- Calibration of 7.5 us from reset release, with two searches of opposite
  input polarity so that the offsets of the line and the latch cancel.
- A unity-gain buffer after each of the first three stages, so that every
  stage is driven from a low impedance and sees the same load at every code.
- An input buffer of gain 0.5, which halves the swing on the line to keep
  the sections' distortion low.
- An NMOS source-follower pair that drives the 2 pF sampling capacitor of
  the ADC on each side.
- The 8-unit stage drawn by a klayout.db script, DRC and LVS clean, and
  simulated from its extraction in every channel bench.

Every figure of this datasheet comes from the project's sign-off of commit
cd9f27c, a clean-clone CI run (``bash .ci/run``) on 2026-12-23 that ended in
SIGNOFF OPEN for signoff/ttd.toml and SIGNOFF PASS for
signoff/ttd_stage8.toml. The typical curves come from the clean-clone CI run
of commit f452b78 on the same day, whose channel figures are the same to the
printed digit.

2 Block diagram
===============

The signal path, the calibration loop and the bias are drawn below. S8 to
S1 are the stages of 8, 4, 2 and 1 sections, B0 to B3 the buffers and SF
the source-follower pair.

::

  inp,inn -> B0 (x0.5, swap) -> S8 -> B1 -> S4 -> B2 -> S2 -> B3 -> S1 -> SF -> outp,outn (2 pF a side)
                                 |
                                 +-> latch <- lclk        S_n: SPDT -> reference | n sections -> SPDT
                                       |
                                       +-> ttd_cal (Icarus via d_cosim) -> bias code -> DAC -> vtune
  bias reference (constant gm, start-up, VCM 1.25 V) -> DAC, buffers, followers

The line runs at a common mode (VCM) of 1.25 V, generated inside the channel.
The latch clock lclk is clk gated by the calibration logic, which runs it
only while it searches.

3 Pins
======

The top cell ``ttd_channel`` has the pins below, in its subcircuit's order.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - Differential input, common mode 1.2 V, from a 1 kOhm source a side.
   * - outp, outn
     - out
     - Differential output into a 2 pF cap_mim_m3_1 a side.
   * - code3, code2, code1, code0
     - in
     - Delay code, logic levels of vdd. code3 selects the 8-unit stage and code0
       the 1-unit stage. The pins take effect once cal_done is high.
   * - clk
     - in
     - 5 MHz calibration clock, rising edge at the tone's rising zero
       crossing.
   * - rst_n
     - in
     - Reset, active low. Calibration starts at its release.
   * - cal_done
     - out
     - High once the bias code is final.
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V.

4 Operating conditions
======================

The benches hold the channel to the conditions below. The supply is ramped
from 0 V over 1 us and rst_n is released at the end of the ramp.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply (vdd)
     - 1.7 to 1.9 V
   * - Temperature
     - 0 to 85 C
   * - Source
     - 1 kOhm a side, 2 ns edges
   * - Load
     - 2 pF cap_mim_m3_1 (31.6 x 31.6 um) from each output to vss
   * - Input common mode
     - 1.2 V
   * - Signal at the input
     - 200 mVpp differential at 5 MHz (THD row)
   * - Calibration tone
     - 400 mVpp differential at 5 MHz, present while calibration runs
   * - Calibration clock (clk)
     - 5 MHz, 2 ns edges, mid-edge at the tone's rising zero crossing
   * - Logic levels (code, clk, rst_n)
     - 0 V and vdd

The sign-off runs the three corners below. The last column gives the kit's
resistor and capacitor library of each corner.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_1v7_0c
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_1v9_85c
     - ff
     - 1.9 V
     - 85 C
     - low

5 Electrical characteristics
============================

The runs that made the figures of this section are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Verdict
   * - A
     - ``signoff run -j 6 signoff/ttd.toml`` in the clean-clone CI run of
       commit cd9f27c, 2026-12-23
     - SIGNOFF OPEN (every failure on the pending list)
   * - B
     - ``signoff run -j 6 signoff/ttd_stage8.toml`` in the same CI run
     - SIGNOFF PASS
   * - D
     - ``signoff run signoff/ttd.toml`` in the clean-clone CI run of commit
       f452b78, 2026-12-23, read by ``make datasheet-plots`` for the curves
     - SIGNOFF OPEN

The source of each figure is given as follows. "Schematic" means every block
from its SPICE schematic. "Schematic, S8 extracted" means the 8-unit stage
from its layout's extraction (capacitance only) and the other blocks from
their schematics, with wire loads in S4, S2 and S1 generated from that
extraction. "Extracted" means the extracted 8-unit stage alone, and "RTL"
the calibration logic in Icarus around a behavioural channel model.
The sign-off's own table labels every row of run A "schematic", because
most of its blocks are not drawn.

Every row locked in signoff/ttd.limits.toml and signoff/ttd_stage8.limits.toml
is given below, with its figure at each corner it is locked at. A blank
corner is one at which the row is not locked. A row that misses its limit at
a corner is pending (section 10).

.. list-table::
   :header-rows: 1
   :widths: 20 24 9 9 9 9 7 13 5 11

   * - Row
     - Conditions
     - Limit
     - tt
     - ss_1v7_0c
     - ff_1v9_85c
     - Unit
     - Source
     - Run
     - Status
   * - function_tt
     - code-15 delay against code 0 in transient after calibration, error
       from 187.5 ns
     - 5 max
     - 1.692
     -
     -
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - function
     - as function_tt
     - 5 max
     - 1.692
     - 0.02
     - 6.9147
     - ns
     - schematic, S8 extracted
     - A
     - pending at ff_1v9_85c
   * - cal_time
     - rst_n release to cal_done
     - 10 max
     - 7.5007
     - 7.501
     - 7.5007
     - us
     - schematic, S8 extracted
     - A
     - met
   * - cal_delay
     - worst over the codes of the phase delay at 5 MHz less 12.5 ns x
       code, after calibration
     - 5 max
     - 0.3122
     - 0.9093
     - 4.9888
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - mismatch_delay
     - as cal_delay, 30 mismatch samples at the typical bias code 18, worst
       sample
     - 5 max
     - 2.4934 (sample 9)
     -
     -
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - gd15_variation
     - code-15 group delay against code 0, max less min over 2.5 to
       7.5 MHz, over its value at 5 MHz
     - 12 max
     - 10.7132
     - 9.8918
     - 12.0784
     - \%
     - schematic, S8 extracted
     - A
     - pending at ff_1v9_85c
   * - gain_spread
     - max less min of the gain at 5 MHz over the 16 codes
     - 1.0 max
     - 0.2416
     - 0.572
     - 0.8337
     - dB
     - schematic, S8 extracted
     - A
     - met
   * - thd
     - 200 mVpp differential at 5 MHz, code 15
     - -36 max
     - -50.154
     - -49.946
     - -50.614
     - dBc
     - schematic, S8 extracted
     - A
     - met
   * - noise
     - differential output noise from .noise, 1 to 10 MHz, code 15
     - 600 max
     - 580.67
     - 630.8
     - 562.95
     - uVrms
     - schematic, S8 extracted
     - A
     - pending at ss_1v7_0c
   * - power
     - supply power after calibration, calibration idle
     - 5 max
     - 5.289
     -
     -
     - mW
     - schematic, S8 extracted
     - A
     - pending
   * - latch_offset
     - latch input offset over the slope of the S8 output at its zero
       crossing, 30 mismatch samples, worst sample
     - 1 max
     - 0.7024 (sample 15)
     -
     -
     - ns
     - schematic
     - A
     - met
   * - section_cmfb_stability
     - phase margin of the section's common-mode loop, worse of bias codes
       0 and 63
     - 60 min
     - 79.59
     - 81.78
     - 78.81
     - deg
     - schematic
     - A
     - met
   * - buffer_stability
     - phase margin of the buffer's differential loop, worse of bias codes
       0 and 63, loaded by S8
     - 60 min
     - 90.31
     - 90.19
     - 90.57
     - deg
     - schematic, S8 extracted
     - A
     - met
   * - buffer_cmfb_stability
     - phase margin of the buffer's common-mode loop, as buffer_stability
     - 60 min
     - 75.95
     - 76.03
     - 78.01
     - deg
     - schematic, S8 extracted
     - A
     - met
   * - bias_startup
     - end of the supply ramp to the reference current within 5 % of its
       final value, from zero current
     - 2 max
     - 1.2425
     - 1.7775
     - 0.7475
     - us
     - schematic
     - A
     - met
   * - model_agreement
     - model against transistors, code-15 delay at 5 MHz
     - 3 max
     - 1.2324
     - 1.2823
     - 1.0033
     - \%
     - model
     - A
     - met
   * - dynamic_range (stretch)
     - 200 mVpp differential over the 1 to 10 MHz noise floor
     - 44 min
     - 34.135
     - 34.13
     - 32.289
     - dB
     - model
     - A
     - unmet, printed only
   * - logic_bench
     - cases missed by the self-checking bench of the calibration logic
     - 0 max
     - 0
     -
     -
     -
     - RTL
     - A
     - met
   * - logic_reset
     - outputs unknown after reset in Icarus
     - 0 max
     - 0
     -
     -
     -
     - RTL
     - A
     - met
   * - flow_setup_slack
     - stock OpenROAD flow on sky130hd, worst setup slack at slow and fast,
       5 % derate
     - 0 min
     - 74.5676
     -
     -
     - ns
     - flow
     - A
     - met
   * - flow_hold_slack
     - as flow_setup_slack, hold
     - 0 min
     - 0.1628
     -
     -
     - ns
     - flow
     - A
     - met
   * - flow_violations
     - violations left by the detailed router
     - 0 max
     - 0
     -
     -
     -
     - flow
     - A
     - met
   * - stage8_gain_match
     - delay path less reference path of S8, gain at 5 MHz, at the bias
       code that puts the delay path 100 ns behind
     - 1.0 max
     - 0.1126
     - 0.2927
     - 0.1493
     - dB
     - extracted
     - B
     - met

The configuration signoff/ttd.toml adds one row of its own, code_drift, which
checks that the calibrated code of the channel bench equals the code that
the thd and noise benches read from benches/calibrated_codes.txt. Its limit is
1 code, and run A gives 0 at every corner.

The channel bench of run A also prints the figures below. They are not rows,
and they come from the same transient and code sweep.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_1v7_0c
     - ff_1v9_85c
   * - calibrated bias code
     - 18
     - 58
     - 4
   * - gain at 5 MHz, code 0 (dB)
     - -7.92
     - -7.57
     - -8.98
   * - gain at 5 MHz, code 15 (dB)
     - -7.68
     - -7.00
     - -9.81
   * - code-15 phase delay at 5 MHz, code sweep (ns)
     - 187.81
     - 186.59
     - 192.49
   * - code-15 delay in transient (ns)
     - 189.19
     - 187.52
     - 194.41
   * - S4, S2, S1 delay less n/8 of S8's (ns)
     - -0.07, -0.04, 0.01
     - 0.36, 0.14, 0.08
     - -0.38, -0.16, -0.02

The noise of this channel is an estimate from .noise at a fixed code. The
latch and the logic are clocked only while calibrating, and ngspice has no
periodic noise analysis.

6 Power
=======

The channel bench prints the supply power at every corner, from the
transient after calibration (code 0, calibration idle, the latch clock
stopped). The row is locked at tt alone, and the other two corners are given
for the design.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Power (mW)
     - Supply current (mA)
     - Row
   * - tt
     - 5.289
     - 2.94
     - 5 mW max, pending
   * - ss_1v7_0c
     - 7.8135
     - 4.60
     -
   * - ff_1v9_85c
     - 4.9723
     - 2.62
     -

The power figures are from run A (schematic, S8 extracted). The slow corner
draws the most because its calibrated code, 58, runs the most section
current.

7 Calibration and its timing
============================

Calibration starts when rst_n rises and runs on the rising and falling edges
of clk. The sequence is listed below with the times of run A at tt.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Step
     - Cycles
     - Time after rst_n release at tt
   * - rst_n synchronised to clk
     - 2
     - 0 to 0.4 us
   * - Start-up wait for the bias, with delay code 8 forced (S8 in its delay
       path, the other stages on their reference paths) and the bias code at
       32
     - 12
     - 0.4 to 2.8 us
   * - First search, 6 bits from the most significant, 2 cycles a bit
     - 12
     - first decision at 3.10 us
   * - Second search with B0's input polarity swapped and the decision
       inverted
     - 12
     - first decision at 5.50 us
   * - Mean of the two codes applied, rounded up. cal_done rises, the latch
       clock stops and the delay code follows code3 to code0
     -
     - 7.50 us

A higher bias code gives more current, more Gm and a shorter delay, so a
sample of the 8-unit stage output that is still negative (delay short)
clears the bit under trial. Each trial is applied on the falling edge that
registers the previous decision, which leaves it 1.5 periods to settle
before the rising edge that samples it.

Run A gives the trials and calibrated codes below. At every corner both
passes tried the same codes. The applied code lies one below the last trial,
so both passes cleared the last bit and ended on the same code, as expected
of a run without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Corner
     - Trials of each pass
     - Applied code
     - cal_time
   * - tt
     - 32, 16, 24, 20, 18, 19
     - 18
     - 7.5007 us
   * - ss_1v7_0c
     - 32, 48, 56, 60, 58, 59
     - 58
     - 7.501 us
   * - ff_1v9_85c
     - 32, 16, 8, 4, 6, 5
     - 4
     - 7.5007 us

The calibrated codes 18, 58 and 4 are those of benches/calibrated_codes.txt,
at which the thd and noise benches run. At ff_1v9_85c one code moves the
8-unit stage by about 3 to 4 ns, so a search that ends one code from the
ideal leaves code 15 5 to 7 ns long, which is why the function row misses
there. Calibration with mismatch is a design run outside CI, and its
results are recorded in "Open limits and attempts", section 6.

8 Typical curves
================

The curves below were drawn from the run folder of run D
(build/signoff/ttd of that CI run) by ``make datasheet-plots
DATASHEET_RUN=<run folder>`` with the project's virtual environment
(``PYTHON=build/venv/bin/python``), which runs scripts/datasheet_plots.py.
The script reads the raw files with the project's readers and writes the
PNG files of doc/datasheet/. Each title names the commit of the run and the
corner.

8.1 Delay against code
----------------------

The figure below gives the phase delay at 5 MHz against code 0 at the three
corners of run D, read from the code sweep of the channel bench at each
corner's calibrated code, with its error from 12.5 ns x code below and the
5 ns limit dashed.

.. figure:: datasheet/delay_code.png
   :alt: delay against code at tt, ss_1v7_0c and ff_1v9_85c

   Delay against code, run D (commit f452b78), tt, ss_1v7_0c and
   ff_1v9_85c, schematic with S8 extracted.

8.2 Group delay against frequency
---------------------------------

The figure below gives the group delay of all 16 codes relative to code 0
from 0.5 to 20 MHz at tt, from the code sweep of run D (30 points a
decade). The band of the gd15_variation row is shaded. The group delay of
code 0 itself (B0, the reference paths and the followers) is 18.9 ns at
0.5 MHz at tt, and the curves leave it out.

.. figure:: datasheet/group_delay_tt.png
   :alt: group delay of the 16 codes against frequency at tt

   Group delay against code 0, run D (commit f452b78), tt, schematic with
   S8 extracted.

8.3 Gain against code
---------------------

The figure below gives the gain at 5 MHz, differential output over
differential source, against code at the three corners of run D. The gain
includes B0's gain of 0.5 (-6 dB), the switches and the followers.

.. figure:: datasheet/gain_code.png
   :alt: gain against code at tt, ss_1v7_0c and ff_1v9_85c

   Gain against code, run D (commit f452b78), tt, ss_1v7_0c and
   ff_1v9_85c, schematic with S8 extracted.

8.4 Output noise density
------------------------

The figure below gives the differential output noise density at code 15
from 1 to 10 MHz at the three corners of run D, from the noise bench's
.noise at each corner's calibrated code. The legend gives each corner's
integral over the band, the figure of the noise row.

.. figure:: datasheet/noise_density.png
   :alt: output noise density at tt, ss_1v7_0c and ff_1v9_85c

   Output noise density at code 15, run D (commit f452b78), tt, ss_1v7_0c
   and ff_1v9_85c, schematic with S8 extracted.

8.5 Calibration transient
-------------------------

The figure below gives the bias code at tt from the transient of run D's
channel bench, decoded from the six bias bits of the DAC, with rst_n and
cal_done. A code is read only where every bit is outside 20 to 80 % of the
supply, as the channel bench reads the calibrated code, and is held across
the bits' edges.

.. figure:: datasheet/calibration_tt.png
   :alt: bias code, rst_n and cal_done against time at tt

   Calibration, run D (commit f452b78), tt, schematic with S8 extracted.

8.6 THD against input level
---------------------------

The figure below gives THD at 5 MHz against the differential input level at
codes 0, 8 and 15 and the three corners, from the Verilog-A model with the
block parameters that the model bench fitted in the clean-clone CI run of
commit b54d087, drawn by ``make model-records`` (scripts/model_records.py).
The crosses are the transistors' figures of the THD row in the same run.
"Model records of the delay channel" gives the figures as tables, with the
delay and group delay of every code, the output noise spectrum and the
dynamic range at each corner. At tt the transistors give -74.1, -62.2 and
-37.7 dBc at code 15 and 50, 100 and 400 mVpp, against -74.4, -62.3 and
-38.2 dBc from the model, and -49.3 dBc at code 8 and -52.5 dBc at code 0
at 200 mVpp, against -49.9 and -56.0 dBc (thd decks of the cd9f27c run
with the level or the code changed, not committed). The model reads code 0
about 3.5 dB low. It has no distortion term for the switches, which is the
likely cause, but that was not isolated.

.. figure:: datasheet/thd_level.png
   :alt: THD against input level at codes 0, 8 and 15

   THD against input level, model fitted in the CI run of commit b54d087,
   tt, ss_1v7_0c and ff_1v9_85c.

9 Layout of the 8-unit stage
============================

The 8-unit stage with its switches is drawn by layout/ttd_stage8.py (klayout.db)
as eight sections in one row, each section's capacitor pair common-centroid.
The table below gives its figures from run B.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Size
     - 1376.8 x 69.46 um (95,628 um2)
   * - DRC (KLayout and Magic)
     - no violation
   * - LVS (Netgen)
     - 1250 devices and 9 ports match
   * - Extracted wiring
     - 9386 fF, capacitance only
   * - stage8_gain_match
     - 0.1126, 0.2927 and 0.1493 dB at tt, ss_1v7_0c and ff_1v9_85c, at
       bias codes 18, 55 and 5

The picture below shows the whole stage above one section drawn six times
larger. It was made by ``make layout-picture`` from the layout script of
commit 1709837, which is unchanged up to commit cd9f27c, so it shows the
stage of run B.

.. figure:: ttd_stage8_layout.png
   :alt: layout of ttd_stage8

   ttd_stage8 and one of its sections, layout of commit 1709837 (as in
   run B).

10 Rows still pending
=====================

The rows and parts below stand in signoff/pending, and no release is cut
while one does. The reasons are given in short. "Open limits and attempts"
records each attempt on them.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Reason
   * - noise
     - 630.8 uVrms at ss_1v7_0c against 600. B1 to B3 give 174 to 188 uVrms
       each, against 140 uVrms budgeted for all four buffers, and the
       reworked common-mode trims add 2.5 % to the section noise.
   * - function
     - 6.91 ns at ff_1v9_85c against 5. One code moves the 8-unit stage by
       3 to 4 ns at the bottom of the DAC's range, so the code step decides
       the error.
   * - gd15_variation
     - 12.08 % at ff_1v9_85c against 12, at the calibrated code 4, where
       each section runs slower than 12.5 ns. It follows the DAC step of the
       function row.
   * - power
     - 5.29 mW at tt against 5. The drawn stage adds about 60 fF of wiring
       to each section output, and the DAC draws all 69 units at every code.
   * - calibration_mismatch
     - In the calibration with mismatch (26 of 50 samples, commit 1709837),
       1 of 10 samples at tt and 1 of 6 at ss_1v7_85c miss 5 ns, and 5 of
       the 6 at ss_1v7_85c end a pass at code 63. The other 24 samples were
       not run, for time.
   * - review:C1
     - The DAC's span leaves about 5 codes at ss_1v7_85c, less than three
       sigma of the 8-unit stage's offset, and its step at ff_1v9_0c is
       coarser than 1.5 %.
   * - crossings
     - ``make crossings`` has not been run since the section common-mode
       loop rework, and before it the section loop had a loop gain below one
       at bias code 63 at three crossings.
