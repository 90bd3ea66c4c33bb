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
transconductance (wider sense devices in weak inversion on a larger tail,
and a larger trim-to-diode ratio), checked for stability at every corner
and code; the same loop decides the fast corner's calibration (section 3).
The row stays at its best figure, 2 of 30 samples over 5 ns (worst
9.06 ns), from the sign-off run of commit 9e60825.

5 CI wall time
==============

The issue's aim is CI under 60 minutes on 8 cores; the clean-clone run of
commit 9e60825 took about 63. Its run folders show where the time goes: the
30 mismatch samples take about 10 minutes each (16 operating points and
sweeps), five at a time beside the three channel benches (22 to 23 minutes
each), and thd and noise only start when the samples are done. A timing deck
on the typical netlist of that run (not committed) gives 11.8 s for one
operating point and 15.3 s for op and sweep of one code with the default
solver, against 5.5 s and about 7 s with ``option klu`` in the control block:
the sparse solver halves the operating points that dominate both the sweep
and the mismatch samples. The sweep's frequency points cost little (about
0.1 s each: 35 more points took 3.3 s more). Next: ``option klu`` in the channel, mismatch, thd and noise
decks, with one run at tt to show that the figures do not move.
