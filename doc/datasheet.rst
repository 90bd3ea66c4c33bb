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
DAC, so that each section delays the 5 MHz tone by 12.5 ns. The bias code
is set once after each release of reset and then held, so the channel must
be calibrated again after a change of temperature or supply (section 7).

The channel has the following features:

- 16 delay codes of 12.5 ns, delay read as the phase delay at 5 MHz against
  code 0.
- Calibration of 7.5 us from reset release, with two searches of opposite
  input polarity so that the offsets of the line and the latch cancel.
- An exponential DAC, in which every code raises the sections' tail current
  by the same share, 3.7 % at tt, so that one code moves the 8-unit stage by
  0.9 to 1.3 ns at each corner of the sign-off.
- A unity-gain buffer after each of the first three stages, so that every
  stage is driven from a low impedance and sees the same load at every code.
- An input buffer of gain 0.5, which halves the swing on the line to keep
  the sections' distortion low.
- An NMOS source-follower pair that drives the 2 pF sampling capacitor of
  the ADC on each side.
- The 8-unit stage drawn by a klayout.db script, DRC and LVS clean, and
  simulated from its extraction in every channel bench.

The figures of this datasheet come from the project's sign-off of commit
aef8b3d, a clean-clone CI run (``bash .ci/run``) on 2026-12-23 that ended in
SIGNOFF PASS for both signoff/ttd.toml and signoff/ttd_stage8.toml, unless a
table names another run. The typical curves of section 8 show the earlier
design of commit f452b78, with the linear DAC, and are not yet redrawn.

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
     - 5 MHz calibration clock, rising edge on the tone's rising zero
       crossing: within 1.5 ns of it at the three sign-off corners, an
       estimate, and less early at ff, 1.9 V, 0 C (section 4).
   * - rst_n
     - in
     - Reset, active low. Calibration starts at its release, and must be run
       again after a change of temperature or supply (section 7).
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
     - 5 MHz, 2 ns edges, mid-edge on the tone's rising zero crossing at inp
       and inn; 1.5 ns either side at the three sign-off corners, an
       estimate; an edge 1.5 ns early fails the delay row at ff, 1.9 V, 0 C
   * - Logic levels (code, clk, rst_n)
     - 0 V and vdd

The clk tolerance of 1.5 ns is an estimate for the three sign-off corners.
No run of the project moves the clk edge off the zero crossing: the benches
place the mid-edge on the zero crossing of the source voltage, ahead of the
1 kOhm a side. The estimate follows from the search, which places the
8-unit stage's output zero crossing on the latch's sampling instant. An
offset of the clk edge from the tone's zero crossing therefore moves the
8-unit stage's delay by about the same amount and code c by about c/8 of
it, and a late edge lengthens every code. The function row's worst figure,
1.98 ns at tt in run A (section 5), leaves 3.02 ns of its 5 ns limit, which
code 15 uses up at an offset of 1.6 ns, so the tolerance is 1.5 ns. It
includes any difference of the logic's latch-clock delay from the 1 ns that
the figures assume (section 7).

The estimate rests on that transient figure at tt and on a linear share of
the offset. It takes no account of the whole codes in which the calibrated
bias code moves, each of which moves code 15 by 15/8 of 0.9 to 1.3 ns
(section 7). Nor does it cover the delay row that binds, the phase delay at
5 MHz read from .ac (cal_delay), at the crossings of supply and temperature
with the process corners. No channel run of the project covers them: the
sign-off runs the channel bench at the three corners alone, and the design
run at the crossings has no channel bench (section 10). At one of them,
ff, 1.9 V, 0 C, a run with the edge 1.5 ns early, made outside the
project's benches and not recorded here, fails the 5 ns delay row. There
the edge must therefore lie less than 1.5 ns early, by a margin that the
project's runs do not give.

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

The runs that made the figures of this section and of sections 6 to 9 are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Verdict
   * - A
     - ``signoff run -j 6 signoff/ttd.toml`` in the clean-clone CI run of
       commit aef8b3d, 2026-12-23
     - SIGNOFF PASS
   * - B
     - ``signoff run -j 6 signoff/ttd_stage8.toml`` in the same CI run
     - SIGNOFF PASS
   * - C
     - ``signoff sim signoff/ttd.toml stability --corner C`` at the three
       corners on the sources of commit be25225, 2026-12-24, with the bench
       changed in a copy (not committed) to run B0's cases alone, S8's
       select tied to vdd and a B1 on S8's output
     - design run, not a sign-off
   * - D
     - ``signoff run signoff/ttd.toml`` in the clean-clone CI run of commit
       f452b78, 2026-12-23, read by ``make datasheet-plots`` for the curves
       of section 8
     - SIGNOFF OPEN
   * - E
     - ``signoff sim signoff/ttd.toml power_split --corner tt`` on the
       circuits of commit a897240, 2026-12-23
     - design run, not a sign-off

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
corner is one at which the row is not locked. Every locked row is met, and
the stretch row dynamic_range is printed without gating the sign-off.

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
     - code-15 delay against code 0 in transient after calibration, error from
       187.5 ns
     - 5 max
     - 1.98
     -
     -
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - function
     - as function_tt
     - 5 max
     - 1.98
     - 1.06
     - 1.78
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - cal_time
     - rst_n release to cal_done
     - 10 max
     - 7.50
     - 7.50
     - 7.50
     - us
     - schematic, S8 extracted
     - A
     - met
   * - cal_delay
     - worst over the codes of the phase delay at 5 MHz less 12.5 ns x code,
       after calibration
     - 5 max
     - 0.34
     - 0.62
     - 0.57
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - mismatch_delay
     - as cal_delay, 30 mismatch samples at the typical bias code 29, worst
       sample
     - 5 max
     - 1.71 (sample 1)
     -
     -
     - ns
     - schematic, S8 extracted
     - A
     - met
   * - gd15_variation
     - code-15 group delay against code 0, max less min over 2.5 to 7.5 MHz,
       over its value at 5 MHz
     - 12 max
     - 11.00
     - 10.36
     - 11.55
     - \%
     - schematic, S8 extracted
     - A
     - met
   * - gain_spread
     - max less min of the gain at 5 MHz over the 16 codes
     - 1.0 max
     - 0.01
     - 0.43
     - 0.59
     - dB
     - schematic, S8 extracted
     - A
     - met
   * - thd
     - 200 mVpp differential at 5 MHz, code 15
     - -36 max
     - -48.2
     - -50.6
     - -48.2
     - dBc
     - schematic, S8 extracted
     - A
     - met
   * - noise
     - differential output noise from .noise, 1 to 10 MHz, code 15
     - 600 max
     - 514.9
     - 556.9
     - 516.9
     - uVrms
     - schematic, S8 extracted
     - A
     - met
   * - power
     - supply power after calibration, calibration idle
     - 5 max
     - 4.63
     -
     -
     - mW
     - schematic, S8 extracted
     - A
     - met
   * - latch_offset
     - latch input offset over the slope of the S8 output at its zero
       crossing, 30 mismatch samples, worst sample
     - 1 max
     - 0.70
     -
     -
     - ns
     - schematic
     - A
     - met
   * - section_cmfb_stability
     - phase margin of the section's common-mode loop, worse of bias codes 0
       and 63
     - 60 min
     - 79.2
     - 81.5
     - 78.4
     - deg
     - schematic
     - A
     - met
   * - buffer_stability
     - phase margin of the buffer's differential loop, worse of bias codes 0
       and 63, loaded by S8 on its reference path
     - 60 min
     - 90.9
     - 90.6
     - 91.0
     - deg
     - schematic, S8 extracted
     - A
     - met
   * - buffer_cmfb_stability
     - phase margin of the buffer's common-mode loop, as buffer_stability
     - 60 min
     - 76.0
     - 76.0
     - 78.1
     - deg
     - schematic, S8 extracted
     - A
     - met
   * - bias_startup
     - end of the supply ramp to the reference current within 5 % of its final
       value, from zero current
     - 2 max
     - 1.19
     - 1.86
     - 1.02
     - us
     - schematic
     - A
     - met
   * - model_agreement
     - model against transistors, code-15 delay at 5 MHz
     - 3 max
     - 0.81
     - 0.97
     - 0.63
     - \%
     - model
     - A
     - met
   * - dynamic_range (stretch)
     - 200 mVpp differential over the 1 to 10 MHz noise floor
     - 44 min
     - 35.2
     - 35.4
     - 33.6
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
     - 74.57
     -
     -
     - ns
     - flow
     - A
     - met
   * - flow_hold_slack
     - as flow_setup_slack, hold
     - 0 min
     - 0.163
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
     - delay path less reference path of S8, gain at 5 MHz, at the bias code
       that puts the delay path 100 ns behind
     - 1.0 max
     - 0.012
     - 0.175
     - 0.331
     - dB
     - extracted
     - B
     - met

The buffer rows cover B0 and B1 with S8 on its reference path, as the
stability bench ties its select low, and with S8's output unloaded. In
calibration and at codes 8 to 15, S8 is on its delay path, and B0's
common-mode loop then has less margin, below the rows' 60 degrees at
ss_1v7_0c at both bias codes and at tt at bias code 63. The rows do not
cover that load. Run C gives B0's margins with S8 on its delay path and B1
on its output in the table below (schematic, S8 extracted). Both loops stay
stable on either path.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - B0 loop, S8 on its delay path (run C)
     - tt
     - ss_1v7_0c
     - ff_1v9_85c
   * - common-mode, bias code 0 (deg)
     - 60.6
     - 59.7
     - 64.9
   * - common-mode, bias code 63 (deg)
     - 59.9
     - 59.4
     - 64.5
   * - differential, worse of bias codes 0 and 63 (deg)
     - 84.7
     - 84.6
     - 85.0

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
     - 29
     - 51
     - 8
   * - RMS delay error over the 16 codes (% of a 12.5 ns step)
     - 1.54
     - 2.86
     - 2.72
   * - worst of S4, S2 and S1 against n/8 of S8's delay (ns)
     - 0.31
     - 0.60
     - 0.05

The noise of this channel is an estimate from .noise at a fixed code. The
latch and the logic are clocked only while calibrating, and ngspice has no
periodic noise analysis.

6 Power
=======

The channel bench prints the supply power at every corner, from the
transient after calibration (code 0, calibration idle, the latch clock
stopped). The row is locked at tt alone, and the other two corners are given
for the design. The supply current is the power over the supply voltage.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Power (mW)
     - Supply current (mA)
     - Row
   * - tt
     - 4.63
     - 2.57
     - 5 mW max, met
   * - ss_1v7_0c
     - 5.87
     - 3.45
     -
   * - ff_1v9_85c
     - 4.95
     - 2.61
     -

The power figures are from run A (schematic, S8 extracted). The slow corner
draws the most because its calibrated code, 51, runs the most section
current.

Run E splits the supply current at tt by branch, from the operating point at
the calibrated code 29, as the table below gives. It totals 4.626 mW.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Branch
     - Current at tt (uA)
   * - 15 sections (S8, S4, S2, S1), 132 uA each
     - 1977
   * - B0
     - 95
   * - B1 to B3
     - 290
   * - output followers
     - 78
   * - bias core, VCM and the 60 uA DAC reference
     - 88
   * - DAC groups and vtune diode
     - 42
   * - total
     - 2570

7 Calibration and its timing
============================

Calibration starts when rst_n rises and runs on the rising and falling edges
of clk. The sequence is listed below. Its times follow from the cycle counts
at 5 MHz, and run A gives cal_done 7.50 us after the release at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Step
     - Cycles
     - Time after rst_n release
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

The latch samples on the rising edge of lclk, which the logic gates from
clk. The channel decks run the logic in Icarus through ngspice's d_cosim
and give that instance no output delay, so ngspice's default of 1 ns stands
for the logic's path from clk to lclk. The bridges around it add 100 ps at
the input and a 200 ps edge at the output. Every delay figure of this
datasheet assumes that 1 ns path. A built logic with another delay moves the
latch's sampling instant, and so every code, as an offset of clk does
(section 4).

Run A gives the calibrated codes below. They are those of
benches/calibrated_codes.txt, at which the thd and noise benches run.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Applied code
     - cal_time
   * - tt
     - 29
     - 7.50 us
   * - ss_1v7_0c
     - 51
     - 7.50 us
   * - ff_1v9_85c
     - 8
     - 7.50 us

The DAC raises the sections' current by 3.7 % a code, so one code moves the
8-unit stage by 0.9 to 1.3 ns at each corner, and code 15 by 15/8 of that.
Calibration with mismatch is a design run outside CI. It has not been run
with the exponential DAC (section 10), and its earlier results are recorded
in "Open limits and attempts", section 6.

The bias code is set once after each release of rst_n and then held. It
does not follow temperature or supply, while the delay of a section at a
held code moves with both. A code held while the die cools from 85 to 0 C at
the fast corner fails the 5 ns delay row. The 8-unit stage reaches its
100 ns at bias code 11 at ff_1v9_0c ("Design failures and fixes", section
25), three codes above the 8 that calibration sets at ff_1v9_85c, and three
codes of 0.9 to 1.3 ns of the 8-unit stage leave code 15 about 5 to 7 ns
long. That figure is an estimate from those two runs, not a run of the
channel with a held code. Calibration must therefore be run again after the
temperature or the supply changes, by pulsing rst_n low with the tone and
clk present. The logic resets at once on the low level. Until cal_done rises
again, 7.5 us after the release, the delay code is held at 8 and the bias
code moves, so the output is not a delayed echo.

8 Typical curves
================

The curves below were drawn from the run folder of run D
(build/signoff/ttd of that CI run) by ``make datasheet-plots
DATASHEET_RUN=<run folder>`` with the project's virtual environment
(``PYTHON=build/venv/bin/python``), which runs scripts/datasheet_plots.py.
The script reads the raw files with the project's readers and writes the
PNG files of doc/datasheet/. Each title names the commit of the run and the
corner.

Run D is of the earlier design, with the linear DAC, Cf of 0.85 pF and the
first line buffers, calibrated at bias codes 18, 58 and 4. The curves have
not been redrawn for the current design, so they show its shapes only, and
sections 5 to 7 give its figures.

8.1 Delay against code
----------------------

The figure below gives the phase delay at 5 MHz against code 0 at the three
corners of run D, read from the code sweep of the channel bench at each
corner's calibrated code, with its error from 12.5 ns x code below and the
5 ns limit dashed.

.. figure:: datasheet/delay_code.png
   :alt: delay against code at tt, ss_1v7_0c and ff_1v9_85c

   Delay against code, run D (commit f452b78, linear DAC), tt, ss_1v7_0c
   and ff_1v9_85c, schematic with S8 extracted.

8.2 Group delay against frequency
---------------------------------

The figure below gives the group delay of all 16 codes relative to code 0
from 0.5 to 20 MHz at tt, from the code sweep of run D (30 points a
decade). The band of the gd15_variation row is shaded. The group delay of
code 0 itself (B0, the reference paths and the followers) is 18.9 ns at
0.5 MHz at tt in run D, and the curves leave it out.

.. figure:: datasheet/group_delay_tt.png
   :alt: group delay of the 16 codes against frequency at tt

   Group delay against code 0, run D (commit f452b78, linear DAC), tt,
   schematic with S8 extracted.

8.3 Gain against code
---------------------

The figure below gives the gain at 5 MHz, differential output over
differential source, against code at the three corners of run D. The gain
includes B0's gain of 0.5 (-6 dB), the switches and the followers.

.. figure:: datasheet/gain_code.png
   :alt: gain against code at tt, ss_1v7_0c and ff_1v9_85c

   Gain against code, run D (commit f452b78, linear DAC), tt, ss_1v7_0c
   and ff_1v9_85c, schematic with S8 extracted.

8.4 Output noise density
------------------------

The figure below gives the differential output noise density at code 15
from 1 to 10 MHz at the three corners of run D, from the noise bench's
.noise at each corner's calibrated code. The legend gives each corner's
integral over the band, the figure of the noise row.

.. figure:: datasheet/noise_density.png
   :alt: output noise density at tt, ss_1v7_0c and ff_1v9_85c

   Output noise density at code 15, run D (commit f452b78, linear DAC and
   first line buffers), tt, ss_1v7_0c and ff_1v9_85c, schematic with S8
   extracted.

8.5 Calibration transient
-------------------------

The figure below gives the bias code at tt from the transient of run D's
channel bench, decoded from the six bias bits of the DAC, with rst_n and
cal_done. A code is read only where every bit is outside 20 to 80 % of the
supply, as the channel bench reads the calibrated code, and is held across
the bits' edges.

.. figure:: datasheet/calibration_tt.png
   :alt: bias code, rst_n and cal_done against time at tt

   Calibration, run D (commit f452b78, linear DAC, calibrated at bias code
   18), tt, schematic with S8 extracted.

8.6 THD against input level
---------------------------

The figure below gives THD at 5 MHz against the differential input level at
codes 0, 8 and 15 and the three corners, from the Verilog-A model of the
earlier design with the block parameters that the model bench fitted in the
clean-clone CI run of commit b54d087, drawn by ``make model-records``
(scripts/model_records.py). The crosses are the transistors' figures of the
THD row in the same run. "Model records of the delay channel" gives the
figures as tables, with the delay and group delay of every code, the output
noise spectrum and the dynamic range at each corner. At tt the transistors
give -74.1, -62.2 and -37.7 dBc at code 15 and 50, 100 and 400 mVpp, against
-74.4, -62.3 and -38.2 dBc from the model, and -49.3 dBc at code 8 and -52.5
dBc at code 0 at 200 mVpp, against -49.9 and -56.0 dBc (thd decks of the
cd9f27c run with the level or the code changed, not committed). The model
reads code 0 about 3.5 dB low. It has no distortion term for the switches,
which is the likely cause, but that was not isolated.

.. figure:: datasheet/thd_level.png
   :alt: THD against input level at codes 0, 8 and 15

   THD against input level, model fitted in the CI run of commit b54d087
   (linear DAC, Cf of 0.85 pF, first line buffers), tt, ss_1v7_0c and
   ff_1v9_85c.

9 Layout of the 8-unit stage
============================

The 8-unit stage with its switches is drawn by layout/ttd_stage8.py (klayout.db)
as eight sections in one row, each section's capacitor pair common-centroid.
The table below gives its figures. The size is the bounding box of the GDS
that ``make layout`` writes from the script of commit be25225, unchanged
since Cf was cut, and the extracted capacitance is the sum of the capacitors
that ``make wire-estimates`` extracted from that layout.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Size
     - 1376.8 x 67.6 um (93,081 um2)
   * - DRC (KLayout and Magic), run B
     - no violation
   * - LVS (Netgen), run B
     - match
   * - Extracted capacitance
     - 9.32 pF, capacitance only, most of it between the supplies
   * - stage8_gain_match, run B
     - 0.012, 0.175 and 0.331 dB at tt, ss_1v7_0c and ff_1v9_85c

The picture below shows the whole stage above one section drawn six times
larger. It was made by ``make layout-picture`` from the layout script of
commit add6142, which is unchanged up to commit aef8b3d, so it shows the
stage of run B.

.. figure:: ttd_stage8_layout.png
   :alt: layout of ttd_stage8

   ttd_stage8 and one of its sections, layout of commit add6142 (as in
   run B).

10 Items still pending
======================

Every locked row is met in run A. The items below stand in
signoff/pending, and no release is cut while one does. The reasons are
given in short, and "Open limits and attempts" records the runs behind them.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Reason
   * - calibration_mismatch
     - Calibration with mismatch has not been run with the exponential DAC.
       With the linear DAC, 26 of its 50 samples ran, and 1 of 10 at tt and
       1 of 6 at ss_1v7_85c missed 5 ns.
   * - review:C1
     - The 8-unit stage reaches 100 ns at bias codes 11 and 53 at the
       crossings ff_1v9_0c and ss_1v7_85c, which leaves 11 and 10 codes for
       the spread of the two passes. The S8 output offset that sets that
       spread is about 12 mV sigma against its 5 mV budget, so a pass at
       ss_1v7_85c can still end at code 63.
   * - crossings
     - ``make crossings`` has not been run with the exponential DAC. Only the
       stage8 and vtune_step benches ran at ff_1v9_0c and ss_1v7_85c.
