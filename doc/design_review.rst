.. ----------------------------------------------------------------------------
.. design_review.rst  review findings against the plan, and their cover
.. ----------------------------------------------------------------------------

============================
kernelhold: design review
============================

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below gives the failing case they
showed, its severity, the fix or the reason for none, and the run of this
project that covers it. DR1 to DR8 come from the first review. DR9 comes
from a second reading of the plan and the specification, and was then
checked by simulation.

1. Findings
===========

The table lists every finding that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - At ss_cold a pfet_01v8 switch on a 1 V node, or a pfet_01v8 input
       pair at vcm, has no gate drive, so Sout passes a fraction of its
       current.
     - serious
     - S1, S2, Sout and the testbench input switches are pfet_01v8_lvt with
       their wells on the drain node. The amplifier's input pair and CMFB
       followers are pfet_01v8_lvt.
     - func, lin (gain) and acq at ss_cold, in CI
   * - DR2
     - The charge frozen on X when S3 opens was left out of the noise
       budget, which then summed to 6.1 nA.
     - serious
     - C1 takes most of the gate capacitance (0.75 pF against 0.15 pF in
       C3). The noise figure is taken on V_G - (1 + Co1/C1) V_X, and its
       parts are printed.
     - noise at tt, in CI (row still open at 8.45 nA, schematic)
   * - DR3
     - Acquisition budgeted as one pole misses the OTA node inside the
       sampling loop, and took 340 to 430 ns at ss_hot.
     - serious
     - The dominant pole of the whole sampling network is budgeted at
       45 ns at ss_hot, and the amplifier has three times the memory loop's
       bandwidth while sampling.
     - acq at every corner, in CI, with the fitted time constant printed
   * - DR4
     - The common-mode charge of S1 on both gates turns into gain error
       through gm_p - gm_n.
     - serious
     - The charge is budgeted at 1 fC per gate (0.2 to 0.7 fC over the four corners, core bench, schematic),
       and degeneration flattens gm against current.
     - lin (gain) at every corner, in CI
   * - DR5
     - With the input switch open, the testbench's 50 MOhm input node runs
       into the switch junctions, and the charge returns into A.
     - serious
     - The input is steered between A and a replica load and never
       interrupted. The dump switch makes before the switch into A breaks.
     - lin and func, in CI
   * - DR6
     - The attenuation figure counted the drain step from A's own diode
       voltage to B's, which Miller does not reduce.
     - serious
     - The figure is the ratio of differential gate-voltage errors.
     - atten at tt, in CI
   * - DR7
     - A bare PMOS source needs 0.65 V of overdrive for the planned gm, so
       its cascode falls into triode at ss_cold and the gain fails.
     - moderate
     - The source is degenerated, and the whole stack is budgeted at
       ss_cold on the 12 uA side.
     - lin (gain) and func at ss_cold, in CI
   * - DR8
     - The CPU budget left out the planted faults, so a 2-core machine would
       take 48 to 55 minutes.
     - moderate
     - One whole run, faults included, is budgeted at 55 core-minutes, and
       faults aim at rows that run at tt alone.
     - wall time of the CI run, recorded in the README
   * - DR9
     - With Miller on, the common-mode charge of S1 meets only C3 and the
       gate's own capacitance, so it steps both gates by about 1.5 mV and
       adds a held-current error through gm_p - gm_n. The differential
       gate-voltage ratio does not see it.
     - serious
     - Confirmed at tt by the atten bench in the CI run, on the schematic:
       1.07 nA with Miller on against 0.71 nA with Miller off. The held-current ratio is a row of the
       project's own. The fix, cancelling S1's common-mode charge, is not
       done yet.
     - atten (ratio_held) at tt, in CI, open in the pending list
