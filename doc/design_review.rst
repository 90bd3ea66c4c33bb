=====================================
Delay channel design review findings
=====================================

The plan of the channel was reviewed before design work by reviewers who had
only the specification, the plan and the locked limits. They worked concrete
cases through it and reported faults that they could show. The plan was fixed
before the first circuit was drawn. The table below keeps each finding, its
fix, and the run that covers it, with the result of that run where it has been
made. Every result is from the schematic. Row figures come from the full
``signoff run signoff/ttd.toml`` of CI (``bash .ci/run`` in a clean clone
of commit 335f82a), and the figures of the design benches
(spdt, section, headroom) from ``signoff sim signoff/ttd.toml BENCH --corner
CORNER`` on the same sources, both on 2026-12-21.

1 Findings of the first review
==============================

The findings below are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - R1
     - At a line common mode of 1.0 V the transmission gates have no
       overdrive at ss, 1.7 V, 0 C (8.2 kOhm), and the output followers sit
       at 0.2 V.
     - fatal
     - Common mode raised to 1.25 V (1.20 to 1.30 V).
     - spdt bench at ss_1v7_0c: 982 Ohm at 1.25 V and 1682 Ohm at
       1.15 V, the worst of VCM +/- 0.1 V (met at VCM, 1.7 kOhm at the low
       edge). headroom bench at ss_1v7_0c: see section 4.
   * - R2
     - The fifteen sections' third harmonics add nearly in phase, so the line
       misses -36 dBc at full swing unless each section runs far more current.
     - fatal
     - B0 has a gain of 0.5, so the line carries half the swing.
     - thd row: -53.1 dBc at tt, -55.4 dBc at ss_1v7_0c, -69.4 dBc at
       ff_1v9_85c (met).
   * - R3
     - A plain 6-bit DAC cannot both step finely and span the RC spread of
       1.64 to 1.79.
     - fatal
     - An offset leg of about 12 LSB, step 2.3% at the fast end.
     - channel bench: calibrated code 24 at tt, 53 at ss_1v7_0c, 22 at
       ff_1v9_85c, none at an end of the DAC. Crossings: not run yet.
   * - R4
     - With a follower gain below 1, Cf can never equal Ct, so a section with
       gm1 = G loses 0.12 dB at 5 MHz.
     - serious
     - gm1/G near 1.03 for unit gain at 5 MHz; followers at 20 uA.
     - section bench at tt, code 24: -0.026 dB and 12.58 ns phase delay
       (12.16 ns group delay) at 5 MHz (met).
   * - R5
     - Output conductance of 1% of Gm costs 0.084 dB a section.
     - serious
     - Cascoded drains, common mode sensed at gates.
     - section bench at tt, code 24: +0.20 dB at 1 kHz and -0.026 dB at
       5 MHz, so gm1/G is 1.024 with the output conductance included
       (met). gain_spread at tt: 0.45 dB (met).
   * - R6
     - The bias chain shared by all sections is not calibrated out in the
       mismatch row.
     - serious
     - Large reference and mirror devices, shared-chain Gm sigma of 0.3%.
     - bias_chain bench, 30 samples at tt: 1.18% current sigma in the shared
       chain (from 4.1%). mismatch row: see the README.
   * - R7
     - The line offset moves the calibration decision by 1.3 ns sigma at the
       8-unit stage.
     - serious
     - Two searches, the second with B0 inverted, codes averaged.
     - Calibration with mismatch: ``make calibration-mismatch`` runs the
       calibration and the code delays in one ngspice session (benches/calibration.py).
       22 of its 50 samples ran: 3 of 10 over 5 ns at tt (worst 10.41 ns,
       passes up to 18 codes apart), 10 of 10 over at ff_1v9_0c. After the
       section common-mode loop rework (commit 1709837), 26 samples: 1 of 10
       over at tt (6.89 ns, passes 31 and 12), 0 of 10 at ff_1v9_0c (worst
       3.64 ns), 1 of 6 at ss_1v7_85c (7.15 ns, case C1); not met, listed
       as pending (open limits, section 6).
   * - R8
     - Calibration can start inside the bias start-up window, and a wrong
       first bit is not recovered.
     - serious
     - A 12-cycle wait before the first bit.
     - channel bench, rst_n released at the end of a 1 us supply ramp:
       calibration done 7.60 us later at tt, ss_1v7_0c and ff_1v9_85c, with
       the code-15 delay within 0.8, 2.4 and 0.3 ns of 187.5 ns (met).
       startup bench at tt: 1.49 us (met).
   * - R9
     - The channel bench is long, and a planted fault on its rows would rerun
       it at every corner.
     - minor
     - Faults aimed at short benches.
     - channel bench at tt: 9.2 minutes on one thread (met). CI wall time
       in the README.
   * - R10
     - The 44 dB dynamic-range stretch is missed everywhere.
     - minor
     - Printed as a stretch row.
     - dynamic_range stretch row: not built yet (model).

2 Findings of the second review
===============================

A second reading of the plan, with no simulation behind it, raised the two
cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - C1
     - At the slow crossing the 8-unit stage output moves 3.14 mV/ns, and
       30 mV of line offset (2% load mismatch over eight sections) is
       9.7 ns. The spare codes absorb about 3 mV, so one pass stops at code
       63 and the averaged code leaves code 15 about 7 ns long.
     - serious
     - Partly fixed. The DAC's offset leg is 6 units and its unit 2.2 uA, so
       the locked corners calibrate at codes 5 to 57 with the drawn stage.
       The error of averaging two codes is in the budget of architecture
       section 6 (Abatau delay channel: architecture).
     - stage8 bench at the crossings (``make crossings``): the 8-unit stage
       reaches 100 ns at codes 6 to 58 at all five crossings, with its gain
       match 0.09 to 0.51 dB. ss_1v7_85c at code 58 leaves about 5 codes, less
       than three sigma of the 8-unit stage's offset. In the calibration
       with mismatch on commit 1709837, 5 of 6 ss_1v7_85c samples end a pass
       at code 63 and one gives 7.15 ns (listed as review:C1 and
       calibration_mismatch in signoff/pending).
   * - C2
     - The mean of two codes one apart is a half, and rounding it down
       leaves the 8-unit delay up to 1.5 steps long, 5.7 ns at code 15 at
       the fast corner.
     - serious
     - The logic rounds a half up to the higher code, (c1 + c2 + 1) / 2,
       which keeps the error within -0.5 to +1 step.
     - Logic testbench case with passes one code apart (c1 30, c2 29,
       applied 30): passes (pytest, tests/test_logic.py).

3 Findings of the first cut's review
====================================

The first cut was read as netlists and waveforms after its sign-off run, and
the plan was revised. A second reading of the revised plan added F10 to F14.
The results below come from design runs of the reworked circuits, named with
their commands; the README's table gives the rows of the final sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - F1
     - Stage delays are not binary: S1, S2 and S4 short, S8 long, code 7
       the worst code at every corner (-2.69 ns at tt).
     - serious
     - The channel bench prints each stage's error against n/8 of S8. The
       cause found was the buffers, whose delay moves with the load that the
       next stage's throw presents (3.4 ns for B1 at tt), so the undrawn stages
       carry input dummies on the delay throw.
     - channel bench stage1/2/4_error_ns, extracted: -0.73, -1.57 and
       -2.90 ns at tt before the dummies; -0.06, -0.15 and -0.28 ns at tt,
       0.03, 0.03 and 0.13 ns at ss_1v7_0c and -0.11, -0.28 and -0.56 ns at
       ff_1v9_85c after them (sign-off run of commit e47e548). With the
       reworked section common-mode loop: 0.01, -0.04 and -0.07 ns at tt,
       0.08, 0.14 and 0.36 ns at ss_1v7_0c, -0.02, -0.16 and -0.38 ns at
       ff_1v9_85c (clean-clone CI run of commit 1709837). Met at tt; S4 is
       0.06 and 0.08 ns past the 0.3 ns budget at ss_1v7_0c and ff_1v9_85c.
   * - F2
     - Section common mode 50 mV low at ss_1v7_0c and 100 mV high at
       ff_1v9_85c, so gain depends on the code.
     - serious
     - Replica-fed load mirror and trims at the cascode sources.
     - section bench at codes 8 and 63, with the reworked common-mode loop
       (design failures 19 to 21): +1.3 and +4.2 mV at tt, -1.1 and -8.6 mV
       at ss_1v7_0c, +4.1 and +18.6 mV at ff_1v9_85c (schematic, nominal,
       working tree of commit 1709837; ss_1v7_85c and ff_1v9_0c not rerun
       since). With mismatch the section_cm bench (eight sections in a row,
       20 samples at tt) gives a sigma of 11.8 to 17.8 mV a section and 86
       to 97 uS an output, against 46 to 78 mV and 24.7 uS before (met;
       open limits, section 4).
   * - F3
     - Cascoded loads give 31% of section noise, 2% mismatch and no
       headroom at ss.
     - serious
     - 15 long load fingers a side under a wide cascode.
     - section noise 129 uVrms at tt, code 8 (budget about 100); load-current
       offset 1.22 mV sigma (``section_offset`` bench, 30 samples, budget
       1.5); headroom 34 to 45 mV on the loads at ss_1v7_0c and ss_1v7_85c
       at code 63 (budget 50), so not met there.
   * - F4
     - Shared bias chain current sigma 4.1%.
     - serious
     - Long core PMOS, 49 um2 DAC units, stacked vtune diode of 157 um2.
     - bias_chain bench, 30 samples at tt: 1.18% (met).
   * - F5
     - Calibrated delay 0.5 to 1.1 ns longer in transient than in .ac.
     - serious
     - Section pairs with heavier degeneration.
     - section bench: 0.45% at the tt calibration code, 0.76% and 1.4% at
       the fast corners (budget 0.2%), not met.
   * - F6
     - vtune settles in 158 to 304 ns while a trial was sampled after
       200 ns.
     - serious
     - Trials applied on the falling edge (300 ns to the sample), bias chain
       sized for settling.
     - logic testbench: no trial sampled less than 300 ns after it was
       applied (pytest); vtune_step bench: 107 ns at ff_1v9_0c and 101 ns at
       tt for a 32-code step (met). The sections' common mode settled only
       about 580 ns after a fall from code 16 to 8 at ff_1v9_85c, so the
       calibration kept code 8 there; with the reworked loop the
       section_step bench gives 182, 230 and 279 ns to within 10 mV at
       ff_1v9_85c, tt and ss_1v7_0c (met; open limits, section 3), and the
       fast corner calibrates to code 4.
   * - F7
     - Power 5.08 mW at ss_1v7_0c and 7.53 mW at ff_1v9_85c.
     - minor
     - Only typical is a row; every corner is printed.
     - channel bench power_mw at each corner (README).
   * - F8
     - Dynamic range 31.6 dB against the 44 dB stretch.
     - minor
     - Rests on section noise; printed by the model bench.
     - Not built yet (model).
   * - F9, F14
     - thd and noise judged at the .ac search's code, not the calibrated one.
     - serious
     - Both read benches/calibrated_codes.txt (``make calibrated-codes``);
       the channel bench prints code_drift, a row of the project's own.
     - code_drift row at every corner (README).
   * - F10
     - B1 to B3 give 340 uVrms, against 140 for all four buffers.
     - serious
     - One tail under split degeneration; the noise bench prints the
       breakdown by block.
     - 174 to 188 uVrms each at the locked corners (noise bench), not met.
   * - F11
     - The code step cannot hold 1.5% at ff_1v9_0c while the span reaches
       both crossings.
     - serious
     - Offset leg of 6 units and 2.2 uA units, so the locked corners sit at
       codes 5 to 57.
     - The step at ff_1v9_0c is coarser than 1.5% and ss_1v7_85c is not
       reached (case C1 stays open; see "Open limits and attempts").
   * - F12
     - A source-degenerated load sized at ss_1v7_0c has no headroom at
       ss_1v7_85c.
     - fatal
     - Long loads without degeneration, sized at ss_1v7_85c.
     - section bench at ss_1v7_85c code 63: 45 mV on the load cascode
       (budget 50), not met.
   * - F13
     - vtune carries 4.8 pF and settles in about 220 ns.
     - serious
     - As F6.
     - As F6.

4 Runs made for the review
==========================

The runs below were made on the schematic of the first cut. They are design
runs, not rows of the specification, and their figures are recorded here.

4.1 Current-source headroom at ss_1v7_0c
----------------------------------------

The headroom bench (``signoff sim signoff/ttd.toml headroom --corner
ss_1v7_0c``) finds the bias code by the latch-criterion search, selects code
15 and holds the pins at both peaks of the 400 mVpp calibration tone. It
lists Vds - Vdsat of the 542 transistors whose gates sit on a bias net. The
search settles at code 61, and 97 of them are below 50 mV: in each of the
15 sections the load-pair tails, the PMOS cascodes (-38 to -34 mV) and the
two cascode-bias branches (xpn -91 mV, xnp), and in the buffers two loads.
The start-up device of the reference (-249 mV) is off by design. R1 is
therefore still open at the slow corner: the PMOS loads do not keep 0.45 V
with a cascode at the current that the slow corner's code asks for.

4.2 Stage order
---------------

scripts/reverse_order.py runs the thd and noise benches at tt with the stage
order reversed (1, 2, 4, 8) at the bias code that the normal order finds
(27), with ``python3 scripts/reverse_order.py`` (make reverse-order). THD is
-53.1 dBc in the normal order and -54.2 dBc reversed, and the output noise
over 1 to 10 MHz is 774 uVrms in the normal order and 782 uVrms reversed.
The order costs little in either, as the plan expects, so the 8-unit stage
stays first, where the latch sees only B0 and one switch pair in front of
it.

4.3 Delay error with mismatch
-----------------------------

The mismatch row at tt, 30 samples at the typical code 24, gives a worst
delay error from 1.31 to 5.21 ns, and 2 samples miss 5 ns. The shared bias
chain has a current sigma of 4.1%, far above the 0.3% in Gm that R6
budgets. R6 is still open.

5 Failures met on the model, the logic and the flow
===================================================

The model, the logic's bench and the stock flow were built after the
channel's first redesign. The failures met while building them are listed
below with their fixes. The rows' figures come from the clean-clone CI run
of commit cd9f27c (``bash .ci/run``, 2026-12-23) where a row names no other
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - M1
     - A section fitted between a driving and a loading section without the
       drawn stage's wiring runs 11.78 ns at 5 MHz at tt, against 12.67 ns
       in the drawn stage, so the model channel came out about 6 % short.
     - serious
     - The section under test carries the wiring that the extraction gives
       section 4 of the drawn stage, read from the sign-off netlist.
     - model bench: model_agreement 1.23, 1.28 and 1.00 % at tt, ss_1v7_0c and ff_1v9_85c (met).
   * - M2
     - Two corners of the model bench compiled the same OSDI file at once,
       and both failed.
     - minor
     - Each compile writes its own file and moves it into place.
     - model bench at three corners beside fault_circuit_model in the same
       run: both finished, and the fault was caught.
   * - M3
     - Every analysis of the model's block deck fell back to gmin stepping
       (4 s each at ff_1v9_85c).
     - minor
     - The deck's first operating point gives the hints of the others.
     - model bench: 56 s at ff_1v9_85c against 90 s (design run).
   * - M4
     - The section's cubic term measured in the channel is about 96 degrees
       out of phase with its input, which a real coefficient cannot hold,
       so the model gave -64.5 dBc at code 0 and 200 mVpp at tt against
       -52.5 dBc from the transistors.
     - minor
     - The section's and the buffers' cubic has a part in phase (a3) and a
       part in quadrature at 5 MHz (b3), the latter through a state of its
       own ("Design failures", section 23).
     - ``make model-records`` on the CI run of commit b54d087: at tt the
       model gives -74.4, -62.3, -50.3 and -38.2 dBc at code 15 and 50,
       100, 200 and 400 mVpp against -74.1, -62.2, -50.2 and -37.7 dBc from
       the transistors, -49.9 against -49.3 dBc at code 8 and -56.0 against
       -52.5 dBc at code 0 (200 mVpp). Code 0 stays 3.5 dB low (M5).
   * - M5
     - The model selects each stage's path with controlled sources, so the
       switches and the reference paths add neither delay nor distortion:
       code 0 has a group delay of 12.9 ns at 0.5 MHz at tt against 18.9 ns
       in the transistors, and its THD reads 3.5 dB low.
     - minor
     - None. Every delay of the specification is taken against code 0, in
       which this delay cancels, and the THD row is taken at code 15.
     - "Model records of the delay channel", sections 3 and 4, from the CI
       run of commit b54d087.
   * - L1
     - None met. The logic bench found no failure in ttd_cal.
     -
     - A second pass whose decision is not inverted is planted as
       fault_logic.
     - logic bench: 0 cases missed and 0 unknown outputs after reset (met); fault_logic caught.
   * - D1
     - The stock flow read the 200 ns clock period as 200 ps in synthesis,
       because its default unit for ABC's period is the picosecond.
     - serious
     - ABC_CLOCK_PERIOD_IN_PS is set to 200000 in the flow's configuration.
     - flow bench: setup slack 74.57 ns, hold slack 0.163 ns, 0 route violations (met).
   * - D2
     - Yosys's ABC hung with a long TMPDIR and TERM unset, as in CI.
     - serious
     - flow/ttd_cal.sh gives the flow a short private TMPDIR under /tmp and
       removes it on exit.
     - flow bench in the CI run: finished.
   * - D3
     - OpenSTA infers no clock-gating check on the latch clock's AND gate,
       because nothing inside the block is clocked by lclk.
     - minor
     - None. The enable comes from a falling-edge register and changes about
       0.3 ns after clk falls at the gate at the fast corner, so lclk has no
       glitch by construction; the SDC says so.
     - Not covered by a check.

6 Findings of the tuning-law review
===================================

A loop that would set each section's Gm from the DAC through a replica
transconductor was reviewed against the channel's mismatch, power and
settling budgets before the exponential DAC was built. The findings below
are kept with the run that covers each. Their figures come from the design
runs named in "Open limits and attempts", sections 2 and 3, unless a row
names another.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - G1
     - A Gm loop passes every error of the shared chain one for one into
       the delay, where the section's own law divides it by three to four:
       1.2 % of Gm sigma is 2.25 ns sigma at code 15.
     - fatal
     - The loop was not built. The section's law stays, and the DAC's step
       is a fixed share of its current.
     - mismatch bench at tt, 2 samples at the typical code 29: 0.68 and
       1.71 ns (``signoff sim signoff/ttd.toml mismatch --corner tt
       --samples 2``). bias_chain bench, 30 samples at tt: shared-chain
       sigma 1.06 to 1.19 % over 13 codes from 0 to 63, against 1.2 %
       (80 uA reference). The full 30-sample row is judged in CI.
   * - G2
     - A replica small enough to track the sections carries an offset of
       3.3 % of Gm, and five copies cost about 0.37 mW.
     - serious
     - Falls with G1.
     - None needed.
   * - G3
     - The loop frees about 0.09 mW, not 0.25 mW, so typical power stays
       near 5 mW with B1 to B3 at 90 uA.
     - serious
     - Power paid from the DAC's dump leg and from Cf cut by the drawn
       wiring; the power table is rebuilt from the drawn branches.
     - channel bench at tt: 4.63 mW (met, under the 4.8 mW aim);
       power_split bench at tt gives the branches ("Open limits and
       attempts", section 2).
   * - G4
     - The loop's gain falls five to six times from ff_1v9_0c at code 5 to
       ss_1v7_85c at code 63 while the vtune pole moves the other way, so
       one servo cannot give both its margin and 250 ns of settling.
     - serious
     - Falls with G1. vtune settling is shown at both ends.
     - vtune_step bench on design/crossings.toml, every bit: 167 ns worst
       at ff_1v9_0c code 0 (bit 5), against 250 ns, with the 60 uA
       reference, and 124 ns worst at ss_1v7_85c code 63 (bit 5, ``--at
       base_code=63``).
