===========================
Open limits and attempts
===========================

The rows below are not met yet at every corner they are locked at. Each is
listed with the attempts made on it, the figure each attempt gave and the run
that gave it, so that the next attempt starts from a known point. The same
rows stand in signoff/pending. Figures marked "extracted" come from runs in
which the 8-unit stage is its layout's extraction (capacitance only) and the
other stages carry wire loads generated from it; the others are schematic.

1 Output noise at code 15
=========================

The limit is 600 uVrms over 1 to 10 MHz at every corner.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - What was tried
     - Figure and run
   * - 1
     - First cut: cascoded 38/0.5 PMOS loads, 2/1 pairs.
     - 774 uVrms at tt, 706 at ss_1v7_0c, 760 at ff_1v9_85c (schematic,
       sign-off run of commit 335f82a).
   * - 2
     - B1 to B3 with one tail under split degeneration for each pair, first-cut
       sections.
     - 746 uVrms at tt (schematic, ``signoff sim signoff/ttd.toml noise
       --corner tt``). A buffer's own output noise fell from 257 to 218 uVrms
       (``buffer_noise`` bench at tt).
   * - 3
     - Section redesign: pairs of 9.28/1.2 and 9/1.2, 15 load fingers of 9/3
       a side under a wide cascode, a replica-fed load mirror and
       common-mode trims at the cascode sources, first-cut buffers.
     - 592 uVrms at tt (schematic, ``signoff sim signoff/ttd.toml noise
       --corner tt`` at bias code 24). A second section, with 120/1.5 loads fed
       from a replica and an integrating trim, gave 566 uVrms in the same run,
       but its delay at the 200 mVpp calibration swing is 1.9% longer than
       at small signal at tt (budget 0.2%), which moves the calibrated code-15
       delay by about 3.6 ns, so it was not taken.
   * - 4
     - Attempts 2 and 3 together, drawn 8-unit stage, DAC of 2.2 uA units.
     - 575.9 uVrms at tt (met), 611.4 at ss_1v7_0c, 600.7 at ff_1v9_85c
       (extracted, ``signoff sim signoff/ttd.toml noise --corner C`` at the
       calibrated codes 18, 57 and 8).
   * - 5
     - Not aimed at noise: the section common-mode loop rework of section 3
       (trims of a whole unit a node, W/L 6/0.5 um), which the fast corner's
       calibration and the mismatch row needed.
     - 580.7 uVrms at tt (met), 630.8 at ss_1v7_0c, 563.0 at ff_1v9_85c
       (met), at the calibrated codes 18, 58 and 4 (extracted, clean-clone
       CI run of commit 1709837). The section bench at ss_1v7_0c gives
       165.3 uVrms at code 63 against 161.3 before (``signoff sim
       signoff/ttd.toml section --corner ss_1v7_0c`` on commits 1709837
       and f4944d3): the trims' noise now reaches the outputs with 2.5 %
       more section noise.
   * - 6
     - B1 to B3 at about 97 uA each (14/0.25 pairs on 40 uA tails, l=0.3
       loads), paid for from the DAC's dump leg and a Cf cut by the drawn
       wiring (section 2).
     - 514.9 uVrms at tt and 556.9 at ss_1v7_0c (met, under the aim of
       560), from the channel and noise benches (``signoff sim signoff/ttd.toml BENCH --corner C``) on the circuits of commit a897240 with the extracted 8-unit stage, at the calibrated codes 29, 51 and 8; B1 to B3 give 99 to 101 uVrms each at
       ss_1v7_0c. The buffer's own bench gives 118.6 to 121.3 uVrms a
       buffer at the locked corners.

In that run the breakdown at ss_1v7_0c is 398 uVrms from S8, 268 from S4,
189 from S2, 136 from S1, 126 from B0, 177 to 180 from each of B1 to B3
and 48 from the followers. The slow corner now misses by 31 uVrms, and the
trims cannot give it back alone (they add 2.5 % to a section); the buffers
B1 to B3 remain the larger lever.

The breakdown by block at ss_1v7_0c (attempt 4) is 380 uVrms from S8, 258
from S4, 184 from S2, 133 from S1, 122 from B0, 174 to 179 from each of B1
to B3 and 48 from the followers. B1 to B3 together give 29% of the noise
power, against 140 uVrms budgeted for all four buffers. Their pairs cannot
reach the budget at 40 uA in this topology (four pair devices would need about
230 uS each), and less degeneration costs HD3, which is already at -62.7 dBc
at ss_1v7_0c. The next attempt gives B1 to B3 more current, paid for from the
bias and DAC branches (141 uA at tt after the mismatch rework).

2 Power at typical
==================

The limit is 5 mW at tt, 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - What was tried
     - Figure and run
   * - 1
     - First cut.
     - 4.51 mW (schematic, sign-off run of commit 335f82a), met.
   * - 2
     - Redesigned section, bias chain for 1.2% current sigma, DAC units of
       2.2 uA, drawn 8-unit stage.
     - 5.22 mW (extracted, ``signoff sim signoff/ttd.toml channel --corner
       tt``). The layout adds about 60 fF of wiring to each section output,
       which the calibration pays for in section current, and the DAC draws
       all 69 of its units at every code.

The next attempt takes Cf down by the drawn wiring capacitance and drops the
DAC's dump leg, worth about 0.5 mW and 0.18 mW at tt.

The section common-mode loop rework of section 3, made for the fast
corner's calibration and not for power, gives each sense pair a half-unit
tail in place of a quarter unit: 5.29 mW at tt in the clean-clone CI run of
commit 1709837 (the load reference stays at one unit; a two-unit reference
would have cost about 0.16 mW more).

Attempt 3 cut Cf from 0.85 to 0.78 pF a side at tt, by the drawn stage's
wiring and its plates' fringe coupling, which the extraction adds to Cf
(105 fF on each section output, 43 to 46 fF of it to the section's own
follower), removed the DAC's dump leg with the linear DAC, and gave B1 to B3
about 97 uA each. The calibrated section current at tt fell from 164 to
132 uA. The channel draws 4.63 mW at tt, 5.87 mW at ss_1v7_0c and 4.95 mW
at ff_1v9_85c, from the channel and noise benches (``signoff sim signoff/ttd.toml BENCH --corner C``) on the circuits of commit a897240 with the extracted 8-unit stage, at the calibrated codes 29, 51 and 8. The row and the 4.8 mW aim are met. The
power_split bench gives the branches at tt (table below, ``signoff sim
signoff/ttd.toml power_split --corner tt``, 4.626 mW in all).

=============================== ==========
Branch                          Current
=============================== ==========
15 sections (S8, S4, S2, S1)    1977 uA
B0                              95 uA
B1 to B3                        290 uA
output followers                78 uA
bias core, VCM, DAC reference   88 uA
DAC and vtune diode             42 uA
total                           2570 uA
=============================== ==========

3 Calibration accuracy at the fast corner
=========================================

The function, function_tt and cal_delay rows hold at tt in the first cut and
in attempt 2 below, but the calibrated delay misses at ff_1v9_85c.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - What was tried
     - Figure and run
   * - 1
     - First cut.
     - Code-15 transient error 0.82, 2.41 and 0.33 ns at tt, ss_1v7_0c and
       ff_1v9_85c, met (schematic).
   * - 2
     - Redesigned blocks, drawn 8-unit stage.
     - 3.68, 7.25 and 20.35 ns (extracted, ``signoff sim signoff/ttd.toml
       channel --corner C``). At ss_1v7_0c and tt the error came from B1 to
       B3, whose delay moved by 3.4 ns with the code (section 3 of the
       design review). At ff_1v9_85c the calibration settles at code 8, where
       the 8-unit stage measures 92.4 ns in an .ac run of the same netlist,
       against code 5 for 100 ns.
   * - 3
     - MIM dummies on the delay throw's input of S4, S2 and S1, so that the
       buffers' delay does not move with the code.
     - 1.11, 0.96 and 16.99 ns (extracted, sign-off run of commit e47e548
       in a clean clone); the stages are within 0.28 ns of n/8 of S8 at tt,
       but the fast-corner calibration error is unchanged.

The .ac runs show B0's delay moving by only 1.25 ns with the code at
ff_1v9_85c, so about 7 ns of the fast-corner error is in the latch decision
at the calibration swing, not in the line. The latch bench and the
calibration bench (``make calibration-mismatch``, which prints both pass codes)
are the next runs to make there.

A transient of the channel core alone, with the bias code held and the
8-unit stage switched in (netlists of the clean-clone sign-off run of commit
9e60825, deck not committed), gives the delay from the pins to the 8-unit
stage output below. The code-0 path (B0 and the switch pair) measures 0.92 ns
at tt and 0.75 ns at ff_1v9_85c.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Corner
     - Bias code
     - 20 mVpp on the line
     - 200 mVpp on the line, zero crossing
   * - tt
     - 18
     - 103.06 ns
     - 103.58 ns
   * - ff_1v9_85c
     - 8
     - 93.16 ns
     - 93.50 ns

At code 8 the fast corner's stage output therefore crosses zero 6.5 ns before
the clock source's edge (the latch clock's own insertion delay not counted), so a latch sampling at that edge reads "short" and should
clear the bit; yet the search keeps code 8. The fault is in the decision or
its timing during the search (a trial that has not settled, or the decision
registered against the wrong trial), not in the line's large-signal delay
(0.34 ns).

That run is now made: the channel bench's own transient deck at ff_1v9_85c
(netlists of ``signoff sim signoff/ttd.toml channel --corner ff_1v9_85c``
from commit c3f35c6, deck not committed) with the 8-unit stage output, the
latch clock, its outputs, the decision, the swap and vtune saved. At each
latch clock edge of the search the 8-unit stage output and its common mode
are:

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Trial code
     - Edge
     - Stage output
     - Common mode
     - Decision
   * - 32
     - second
     - -83.0 mV
     - 1.239 V
     - clear
   * - 16
     - second
     - -44.4 mV
     - 1.212 V
     - clear
   * - 8
     - first
     - +7.8 mV
     - 1.700 V
     - (unused)
   * - 8
     - second
     - +65.6 mV
     - 1.365 V
     - keep
   * - 12
     - second
     - -44.1 mV
     - 1.259 V
     - clear
   * - 10
     - second
     - -34.6 mV
     - 1.246 V
     - clear
   * - 9
     - second
     - -29.0 mV
     - 1.259 V
     - clear

The second pass mirrors the first with the opposite sign, so both passes
give 8. The latch and the logic do what they should: the decision at trial
8 is wrong because the line has not settled. After the step from 16 to 8,
which halves the current, the common mode of the stage output rises to
1.70 V and is still 115 mV high at the sample, 300 ns after the step, while
at the same code and a held bias the stage output crosses zero 6.5 ns early.

A bench of three sections with the bias generator and the DAC, the code
stepping from 16 to 8 at ff_1v9_85c (deck not committed), shows why. The
tails follow vtune at once, but the loads follow vpl, which one vtune unit
through a two-finger diode drives against the gates of 32 load fingers: the
loads carry too much current for about 250 ns, and the common-mode trims can
only take off the third of a unit that they carry at balance. The output
common mode climbs to 1.72 V, comes back through 1.09 V at 350 ns after the
step and is within 5 mV only after about 600 ns. Four times the diode leg
(four vtune units into eight diode fingers) settles vpl within 3 mV in
about 110 ns, but the common mode still reaches 1.66 V, rings, and is within 10 mV only
about 410 ns after the step: the recovery is limited by the trims' standing
current. The fix therefore lies in the common-mode loop's authority on a
falling code (trims that can pull the outputs down by more than a third of
a unit), together with a faster load bias; the two-cycle bit of the logic is
kept, because a third cycle a bit would leave 500 ns, still short of the
recovery, and push cal_time to its limit.

Attempt 4 reworks that loop (design failures 19 to 21): the loads drop from
15 to 12 fingers a side, so that the trims hold a whole unit a node at
balance and can take a falling code's excess load current off; the trims
become W/L 6/0.5 um, which keeps vpb high enough for the sense pairs at
ss_1v7_0c and puts the pole at vpb far out (phase margin 78.8 to 81.8
degrees at code 0 and 95.8 to 125.4 degrees at code 63, stability bench at
the three corners); the sense devices become W/L 2/3 um on half-unit tails.
A new design bench, ``section_step`` (three sections on the shared bias, the
code falling from 16 to 8), prints how long the middle section's output
common mode takes to come within 10 mV of its final value: 182 ns at
ff_1v9_85c, 230 ns at tt and 279 ns at ss_1v7_0c (``signoff sim
signoff/ttd.toml section_step --corner C`` on the working tree of commit
1709837), against about 580 ns at ff_1v9_85c before, so a trial has settled
when it is sampled 300 ns after it is applied.

The channel bench on the same working tree (``signoff sim signoff/ttd.toml
channel --corner C``, before the wire loads of S4, S2 and S1 were
regenerated from the redrawn stage) gives:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_1v7_0c
     - ff_1v9_85c
   * - Calibrated bias code
     - 18
     - 58
     - 4 (8 before)
   * - Code-15 transient error
     - 1.29 ns
     - 0.47 ns
     - 6.61 ns (16.99 before)
   * - Worst code error (cal_delay)
     - 0.30 ns
     - 1.38 ns
     - 4.69 ns (18.14 before)
   * - gd15_variation
     - 10.72 %
     - 9.88 %
     - 12.11 % (9.01 before)
   * - Gain spread
     - 0.25 dB
     - 0.59 dB
     - 0.84 dB
   * - Power
     - 5.29 mW
     - 7.81 mW
     - 4.97 mW

The clean-clone CI run of commit 1709837, with the wire loads regenerated,
gives code-15 errors of 1.69, 0.02 and 6.91 ns, worst code errors of 0.31,
0.91 and 4.99 ns, gd15_variation of 10.71, 9.89 and 12.08 % and gain
spreads of 0.24, 0.57 and 0.83 dB at tt, ss_1v7_0c and ff_1v9_85c, at the
same calibrated codes. cal_delay is now met at every corner, at ff_1v9_85c
with 0.01 ns to spare, and the fast corner's calibration is no longer
stopped by an unsettled trial. What is left at ff_1v9_85c is
the DAC step at the bottom of its range. The calibration applies code 4,
where the 8-unit stage path measures 102.96 ns against 100 ns (the code-8
delay of the sweep), while the stage8 bench finds 99.12 ns at code 5
(``signoff sim signoff/ttd_stage8.toml stage8 --corner ff_1v9_85c`` on
commit 1709837's sources): one code there moves the stage by about 3 to
4 ns, as it carries one eleventh of the current (six offset units and four
or five code units). A search that ends one code from the ideal, as the
latch offset and the averaging of two passes allow, leaves code 15 5 to
7 ns out, and the slower sections at code 4 give 12.08 % of group-delay
variation. This is
finding F11 of the design review: a linear 6-bit DAC cannot hold a step of
1.5 % at the fast end while its span reaches the slow crossing (codes 58
and 4 put 64 and 10 units on vtune at ss_1v7_0c and ff_1v9_85c). The next attempt
is a DAC whose step grows with its current (for example a coarse
exponential segment times a fine linear one), which the binary search
accepts because it needs only a monotonic code.

Attempt 5 is that DAC. Its code sets the tail current in steps of 3.68 to
3.77 % at tt over a span of 10.1 (dac_transfer bench), so one code moves
the 8-unit stage by about 1.1 to 1.3 ns at every corner. With the 90 uA line
buffers and the smaller Cf of section 2, the code-15 errors are 1.98, 1.06
and 1.78 ns, the worst code errors 0.34, 0.62 and 0.57 ns and
gd15_variation 11.00, 10.36 and 11.55 % at tt, ss_1v7_0c and ff_1v9_85c,
from the channel and noise benches (``signoff sim signoff/ttd.toml BENCH --corner C``) on the circuits of commit a897240 with the extracted 8-unit stage, at the calibrated codes 29, 51 and 8. function, cal_delay and gd15_variation are met at
every corner. The RMS delay error over the 16 codes is 1.54, 2.86 and
2.72 % of a step.

4 Delay error with mismatch
===========================

Attempt 1 is the first cut: 5.21 ns worst of 30 samples at tt against 5 ns,
from a shared bias chain of 4.1% current sigma. Attempt 2 reworked that chain
to 1.18% current sigma (``signoff sim signoff/ttd.toml bias_chain --corner tt
--samples 30``) and redesigned the sections. In the sign-off run of commit
9e60825 in a clean clone, at the typical code 18, 2 of 30 samples are over
5 ns: sample 27 gives 9.06 ns, its 8-unit stage 8.8 ns long with a gain
spread of 3.02 dB, and sample 1 gives 5.83 ns, its 4-unit stage 4.8 ns long
with 1.29 dB; the other 28 lie between 0.23 ns and 5 ns.
Operating points of samples 1, 5 and 27 (the sign-off run's own mismatch
netlists, with an op in place of the sweep) put the section outputs of the
8-unit and 4-unit stages at a common mode of 1.12 to 1.39 V against 1.25 V
nominal, in sample 5 (0.40 ns) as well. These operating points were taken at
delay code 0 for samples 1 and 5 and at delay code 8 for sample 27. So a
common-mode spread of this size does not by itself spoil a stage; whether it
leaves the loads and cascodes of one section short of headroom in the failing
draws was not checked. The next attempt raises the gain of the section's
common-mode loop against load mismatch (its sense pairs are W/L 1/6 um
devices on a quarter-unit tail into a diode) and checks the stage whose
delay moved, section by section, in samples 1 and 27.

Attempt 3 looked at the section's common-mode loop with a bench of its own,
``signoff sim signoff/ttd.toml section_cm --corner tt --samples 20``: eight
sections in a row, as in the 8-unit stage, on the shared bias at code 18,
printing each output's common-mode error against vcm and the loop's
transconductance (a 1 uA probe into each output of the fourth section).
Nominally the outputs sit 18 to 20 mV above vcm and the loop gives
24.7 uS an output. With mismatch the per-section error has a sigma of 46 to
78 mV and the worst section of a chain lies 73 to 189 mV from vcm (20
samples, transconductance 15.6 to 25.8 uS), against the plan's 20 mV. The
loads carry 7.5 units (about 45 uA at tt) set by a one-unit reference leg
(a W/L 2/1 um device into a two-finger diode), so a 1% error in that leg
moves the common mode by about 18 mV.

The trial changed the reference leg alone, in a copy of the repository
(not committed), with the same bench and draws of the same count:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Reference leg
     - Sigma a section
     - Worst of a chain
     - Extra power at tt
   * - 1 unit, 2 diode fingers (present)
     - 46 to 78 mV
     - 73 to 189 mV
     - none
   * - 2 units, 4 diode fingers
     - 37 to 49 mV
     - 50 to 114 mV
     - 0.16 mW
   * - 4 units, 8 diode fingers
     - 22 to 37 mV
     - 38 to 99 mV
     - 0.49 mW

The reference leg is the largest single term, but even four units leave
the loop 2 to 5 times short of the plan and cost 0.49 mW against a power
row already 0.22 mW over, so the change was not taken into the circuit and
the channel's mismatch run was not repeated with it. The transconductance
of the loop is what is short: a sense pair of W/L 1/6 um on a quarter-unit
tail into a diode gives about 25 uS against a 45 uA load. Meeting the row
with margin needs a common-mode loop of about eight times that
transconductance, checked for stability at every corner and code; the same
loop decides the fast corner's calibration (section 3). With the diode
carrying the sense pairs' reference current and the trims mirroring it,
the loop's transconductance an output comes to about (gm/Id of a sense
device) times the trims' standing current over four, whatever the sense
tail: 9.6 /V and 8 uA give 19 uS, near the 24.7 uS measured. The lever is
therefore the trims' standing current (a third of a unit a node now, which
is also all the pull-down the loop has on a falling code) and the sense
devices' gm/Id (now W/L 1/6 um in strong inversion), not a larger sense
tail. Trims in strong inversion keep their noise down, but they pull vpb,
the sense devices' drain, lower at ss_1v7_0c; that headroom decides the
next cut.

A first trial of that cut, in a copy of the repository (not committed),
with the same benches at tt: 14 load fingers a side in place of 15 (the
trims then hold about 0.56 of a unit a node), the trim diode at W 3.8 um in
place of 7.5 um to re-centre the common mode, and sense devices of W/L
3/2 um in place of 1/6 um. ``section_cm`` gives 76.4 uS an output and
-3.9 mV nominally, and with 20 samples a sigma of 17 to 28 mV a section and
a worst section of 30 to 59 mV (from 46 to 78 and 73 to 189 mV). The
three-section step bench of section 3 at ff_1v9_85c still sees the common
mode reach 1.70 V after the fall from 16 to 8 and stay more than 10 mV
from its final value until 440 ns later (the present section: 1.72 V and
580 ns); with the four-unit load reference added it peaks at 1.60 V and
stays more than 10 mV off until 315 ns and more than 5 mV off until 385 ns
after the fall, still past the 300 ns a trial has.
Neither trial has been run for headroom at ss_1v7_0c, loop stability,
noise or power, nor drawn; they set the direction of the next cut, not a
figure of the row.
The row stays at its best figure, 2 of 30 samples over 5 ns (worst
9.06 ns), from the sign-off run of commit 9e60825.

Attempt 4 is the reworked common-mode loop of section 3 (12 load fingers a
side, trims of a whole unit a node at W/L 6/0.5 um, sense devices of W/L
2/3 um on half-unit tails, the one-unit load reference kept). With the same
bench and 20 samples (``signoff sim signoff/ttd.toml section_cm --corner tt
--samples 20`` on the working tree of commit 1709837), the loop gives 86.4
to 97.2 uS an output, the sigma a section is 11.8 to 17.8 mV and the worst
section of a chain lies 14.3 to 44.8 mV from vcm (46 to 78 and 73 to 189 mV
before), inside the plan's 20 mV sigma. An earlier variant with a
two-unit load reference and longer trims (W/L 12/1 um) gave 9.5 to 13.0 mV
with about 0.16 mW more at tt; it was not taken, because the power row is
already over and its phase margin at code 0 was 51 degrees.

With this loop the mismatch row is met. In the clean-clone CI run of commit
1709837 all 30 samples at the typical code 18 are under 5 ns: the worst is
2.50 ns (sample 9), then 2.04 ns (sample 18); sample 27 gives 1.14 ns
(9.06 ns before) and sample 1 gives 1.26 ns (5.83 ns before). The row is
no longer pending.

5 CI wall time
==============

The aim is CI under 60 minutes on 8 cores; the clean-clone run of commit
9e60825 took about 63. Its run folders show where the time goes: the 30
mismatch samples take about 10 minutes each (16 operating points and
sweeps), five at a time beside the three channel benches (22 to 23 minutes
each), and thd and noise only start when the samples are done. A timing deck
on the fast-corner netlist of ``signoff sim signoff/ttd.toml channel
--corner ff_1v9_85c`` at code 8 (not committed) gives 27.2 s for the
operating point and 52.8 s for op and a 70-point sweep with ngspice's
default solver (it prints 'Using SPARSE 1.3'), against 11.6 s and 24.5 s
with ``option klu`` in the control block, with the same node voltages. The
channel transient, the code sweep, the THD transient and the stability
decks now set ``option klu``; the noise deck keeps SPARSE, which its .noise
needs. ``signoff sim signoff/ttd.toml channel --corner tt`` with KLU gives
the same figures as the sign-off run of commit 9e60825 (code 18, code-15
error 1.1058 ns, worst code error 0.3802 ns, gain spread 0.2075 dB, power
5.2179 mW), and ``signoff sim signoff/ttd.toml mismatch --corner tt
--samples 2`` gives sample 1 as before (5.8306 ns, 1.2932 dB), in 8 minutes
against more than 17 with SPARSE on the same loaded machine.

The clean-clone CI run of commit 1314302 (53.5 minutes) showed a cost of
that change at ss_1v7_0c: every operating point of the channel's code sweep
fell back from dynamic to true gmin stepping under KLU, the sweep did 12 of
its 16 codes in 15 minutes, and the channel bench there hit its 30-minute
time-out, so its rows gave no value in that run. A run with the sweep back
on SPARSE (not kept, stopped) was slower still: 1.6 minutes a code at
tt and at ss_1v7_0c on the loaded machine, against about 34 s with KLU at
tt. The sweep therefore keeps KLU, and the channel bench's time-out is 45
minutes; the tt and ff_1v9_85c channel benches took 22.1 and 20.2 minutes.
The clean-clone CI run of commit c18454c, alone on the machine, was green in
62 minutes (spec group 3168 s), with the channel bench at 22.5, 32.0 and
20.3 minutes at tt, ss_1v7_0c and ff_1v9_85c: still 2 minutes over the aim.
The mismatch samples and the ss_1v7_0c sweep are what is left to shorten.

The clean-clone CI run of commit 1709837 (the reworked section
common-mode loop) spent 2957 s in the spec group, with the channel bench at
19.4, 27.0 and 18.9 minutes at tt, ss_1v7_0c and ff_1v9_85c; its ttd part
took 50 minutes from the start of ``.ci/run``. It ended in SIGNOFF FAIL for
one reason, the pending row of mismatch_delay left in after that row came
to be met, and so did not go on to signoff/ttd_stage8.toml; the row was
then taken off the pending list.

The CPU time of a CI run, its budget and the changes that brought it from
218.9 minutes (the ttd configuration of commit 01e2279) to 104.8 minutes
(the whole CI run of commit 66d0357) are recorded in "CI time", with the
figures of both runs side by side.

Each ngspice run of the whole channel holds about 2.4 GB, and the machine
has 23 GB: a clean-clone CI run started beside five calibration runs of the
next section was killed by memory (ngspice exit -9 in every channel,
mismatch and thd run) and is not a result. CI must run alone.

6 Calibration with mismatch
===========================

``make calibration-mismatch`` (``signoff run design/calibration.toml --only
spec``, here with ``-j 5``) calibrates each mismatch draw with the latch and
the logic acting and then holds codes 0, 8, 4, 2 and 1 in the same ngspice
session, so that the calibration and the delays share one draw. It ran on
commit c3f35c6 with ``option klu`` in the transient deck (the change of
section 5) in a copy of the repository. Of its 50 samples, 28 were killed
by memory (ngspice exit -9) when a CI run was started beside it: samples 11
to 30 at tt and 1 to 6, 8 and 9 at ss_1v7_85c gave no value and are not
counted. The 22 that ran are below; the error is the worst of the 16 codes
(code 15 in all but one), against 5 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 10 17 17 16 20

   * - Corner
     - Sample
     - First pass
     - Second pass
     - Applied
     - Worst code error
   * - tt
     - 1
     - 34
     - 16
     - 25
     - 10.41 ns
   * - tt
     - 2
     - 23
     - 16
     - 20
     - 2.53 ns
   * - tt
     - 3
     - 20
     - 18
     - 19
     - 0.53 ns
   * - tt
     - 4
     - 27
     - 16
     - 22
     - 7.59 ns
   * - tt
     - 5
     - 23
     - 16
     - 20
     - 3.95 ns
   * - tt
     - 6
     - 20
     - 17
     - 19
     - 0.72 ns
   * - tt
     - 7
     - 17
     - 23
     - 20
     - 2.52 ns
   * - tt
     - 8
     - 25
     - 16
     - 21
     - 4.56 ns
   * - tt
     - 9
     - 16
     - 29
     - 23
     - 7.71 ns
   * - tt
     - 10
     - 17
     - 21
     - 19
     - 0.91 ns
   * - ss_1v7_85c
     - 7
     - 52
     - 63
     - 58
     - 5.01 ns
   * - ss_1v7_85c
     - 10
     - 50
     - 63
     - 57
     - 0.81 ns
   * - ff_1v9_0c
     - 1
     - 16
     - 5
     - 11
     - 22.73 ns
   * - ff_1v9_0c
     - 2
     - 8
     - 0
     - 4
     - 23.20 ns
   * - ff_1v9_0c
     - 3
     - 16
     - 16
     - 16
     - 39.48 ns
   * - ff_1v9_0c
     - 4
     - 8
     - 0
     - 4
     - 18.60 ns
   * - ff_1v9_0c
     - 5
     - 8
     - 8
     - 8
     - 12.02 ns
   * - ff_1v9_0c
     - 6
     - 8
     - 8
     - 8
     - 10.86 ns
   * - ff_1v9_0c
     - 7
     - 5
     - 16
     - 11
     - 24.86 ns
   * - ff_1v9_0c
     - 8
     - 16
     - 0
     - 8
     - 9.16 ns
   * - ff_1v9_0c
     - 9
     - 16
     - 16
     - 16
     - 38.85 ns
   * - ff_1v9_0c
     - 10
     - 5
     - 16
     - 11
     - 25.06 ns

At tt, 3 of the 10 samples are over 5 ns (7.59 to 10.41 ns), and the two
passes differ by up to 18 codes. Six of the 20 passes end at exactly 16,
the trial that follows the fall from 32, and at ff_1v9_0c the passes end at
16, 8, 5 or 0, the trials that follow a fall. This points at the fault of
section 3, a trial sampled before the sections' common mode has recovered
from the fall (seen with saved nodes at ff_1v9_85c, not checked so at tt or
ff_1v9_0c). Every ff_1v9_0c sample is over
5 ns (9.16 to 39.48 ns). At ss_1v7_85c the second pass of both samples
ends at 63, the top of the DAC: case C1 of the design review, a pass driven
off the end of the span by the line offset, is seen in both draws that ran.
Both failures lead back to the section's common-mode loop (sections 3 and
4); the rows of design/calibration.toml stay failed, and the run is
recorded here, not gated.

After the section common-mode loop rework (commit 1709837) the calibration
with mismatch ran again, in three clones of that commit, alone on the
machine but for each other, with ``signoff sim design/calibration.toml
calibration --corner C --samples N -j J``: 10 samples at tt, 6 at
ss_1v7_85c and 10 at ff_1v9_0c, 26 of the 50 that ``make
calibration-mismatch`` runs (the other 20 at tt and 4 at ss_1v7_85c were
not run, for time). All 26 gave figures:

.. list-table::
   :header-rows: 1
   :widths: 20 10 17 17 16 20

   * - Corner
     - Sample
     - First pass
     - Second pass
     - Applied
     - Worst code error
   * - tt
     - 1
     - 17
     - 19
     - 18
     - 1.32 ns
   * - tt
     - 2
     - 15
     - 22
     - 19
     - 1.11 ns
   * - tt
     - 3
     - 19
     - 18
     - 19
     - 0.32 ns
   * - tt
     - 4
     - 16
     - 21
     - 19
     - 1.14 ns
   * - tt
     - 5
     - 20
     - 17
     - 19
     - 0.72 ns
   * - tt
     - 6
     - 15
     - 21
     - 18
     - 2.27 ns
   * - tt
     - 7
     - 16
     - 22
     - 19
     - 0.88 ns
   * - tt
     - 8
     - 24
     - 14
     - 19
     - 0.23 ns
   * - tt
     - 9
     - 17
     - 21
     - 19
     - 0.40 ns
   * - tt
     - 10
     - 31
     - 12
     - 22
     - 6.89 ns
   * - ss_1v7_85c
     - 1
     - 53
     - 63
     - 58
     - 2.76 ns
   * - ss_1v7_85c
     - 2
     - 44
     - 63
     - 54
     - 7.15 ns
   * - ss_1v7_85c
     - 3
     - 63
     - 51
     - 57
     - 3.43 ns
   * - ss_1v7_85c
     - 4
     - 50
     - 63
     - 57
     - 3.17 ns
   * - ss_1v7_85c
     - 5
     - 59
     - 55
     - 57
     - 2.04 ns
   * - ss_1v7_85c
     - 6
     - 53
     - 63
     - 58
     - 3.50 ns
   * - ff_1v9_0c
     - 1
     - 5
     - 6
     - 6
     - 0.72 ns
   * - ff_1v9_0c
     - 2
     - 5
     - 7
     - 6
     - 1.63 ns
   * - ff_1v9_0c
     - 3
     - 6
     - 6
     - 6
     - 3.37 ns
   * - ff_1v9_0c
     - 4
     - 5
     - 6
     - 6
     - 1.16 ns
   * - ff_1v9_0c
     - 5
     - 6
     - 5
     - 6
     - 2.30 ns
   * - ff_1v9_0c
     - 6
     - 4
     - 7
     - 6
     - 3.64 ns
   * - ff_1v9_0c
     - 7
     - 5
     - 7
     - 6
     - 1.23 ns
   * - ff_1v9_0c
     - 8
     - 8
     - 4
     - 6
     - 3.54 ns
   * - ff_1v9_0c
     - 9
     - 5
     - 6
     - 6
     - 1.90 ns
   * - ff_1v9_0c
     - 10
     - 9
     - 3
     - 6
     - 1.98 ns

At ff_1v9_0c all 10 samples are now under 5 ns (0.72 to 3.64 ns, against
9.16 to 39.48 ns before), every one applying code 6: the trials settle. At
tt 9 of 10 are under 5 ns; sample 10 gives 6.89 ns, with passes at 31 and
12 around a typical code of 18 to 19, so that draw's offsets move each
pass by about 9 codes and the mean of the two codes (22) lands 3 to 4
codes above the typical code: with offsets that large, the mean of two
codes is no longer the code of the mean delay (finding R7). At ss_1v7_85c
5 of the 6 samples end a pass at code 63, the top of the DAC, and sample 2
(passes 44 and 63) gives 7.15 ns: case C1 is seen in most draws there. The
tt miss leads to that draw's offsets against the averaging, the
ss_1v7_85c miss to the DAC's span; neither to the section's common-mode
loop any more. The rows of design/calibration.toml stay failed and are
recorded here, not gated.
