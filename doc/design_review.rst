=====================================
Delay channel design review findings
=====================================

The plan of the channel was reviewed before design work by reviewers who had
only the specification, the plan and the locked limits. They worked concrete
cases through it and reported faults that they could show. The plan was fixed
before the first circuit was drawn. The table below keeps each finding, its
fix, and the run that covers it, with the result of that run where it has been
made.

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
     - SPDT on-resistance over VCM +/- 0.1 V and a headroom report of every
       current source at ss_1v7_0c: not run yet.
   * - R2
     - The fifteen sections' third harmonics add nearly in phase, so the line
       misses -36 dBc at full swing unless each section runs far more current.
     - fatal
     - B0 has a gain of 0.5, so the line carries half the swing.
     - thd row at every corner: not run yet.
   * - R3
     - A plain 6-bit DAC cannot both step finely and span the RC spread of
       1.64 to 1.79.
     - fatal
     - An offset leg of about 12 LSB, step 2.3% at the fast end.
     - Calibrated code printed by the channel bench: not run yet.
   * - R4
     - With a follower gain below 1, Cf can never equal Ct, so a section with
       gm1 = G loses 0.12 dB at 5 MHz.
     - serious
     - gm1/G near 1.03 for unit gain at 5 MHz; followers at 20 uA.
     - Section bench at tt (gain and group delay at 5 MHz): not run yet.
   * - R5
     - Output conductance of 1% of Gm costs 0.084 dB a section.
     - serious
     - Cascoded drains, common mode sensed at gates.
     - Section bench DC and 5 MHz gain at tt: not run yet.
   * - R6
     - The bias chain shared by all sections is not calibrated out in the
       mismatch row.
     - serious
     - Large reference and mirror devices, shared-chain Gm sigma of 0.3%.
     - mismatch row: not run yet.
   * - R7
     - The line offset moves the calibration decision by 1.3 ns sigma at the
       8-unit stage.
     - serious
     - Two searches, the second with B0 inverted, codes averaged.
     - Calibration with mismatch: not run yet.
   * - R8
     - Calibration can start inside the bias start-up window, and a wrong
       first bit is not recovered.
     - serious
     - A 12-cycle wait before the first bit.
     - Channel bench with rst_n released at the supply ramp's end: not run
       yet.
   * - R9
     - The channel bench is long, and a planted fault on its rows would rerun
       it at every corner.
     - minor
     - Faults aimed at short benches.
     - CI wall time in the README: not run yet.
   * - R10
     - The 44 dB dynamic-range stretch is missed everywhere.
     - minor
     - Printed as a stretch row.
     - dynamic_range stretch row: not built yet (model).
