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
checked by simulation. DR10 to DR18 come from the review of the first whole
circuit and of the revised plan, DR19 to DR25 from the review of the
landed cell with its drawn core, its model and its datasheet, and DR32 to
DR37 from the review of the resolved figures and the tracking model, and
DR38 and DR39 from a check of the phase generator's nets against the rails
and a reading of the datasheet. DR26 to DR31 belong to the plan of the
pipeline stage, which is not built yet.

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
     - Confirmed at tt on the first cut: 1.07 nA with Miller on against
       0.71 nA with Miller off. The locked atten row now judges the held
       current, and DR10 to DR12 carry the fix.
     - atten (ratio_held) at tt, in CI
   * - DR10
     - The atten row judged the gate voltage and passed at 3716 while the
       held current got worse, because S1's common-mode charge stepped the
       gates by 1.5 mV and gm_p - gm_n turned it into current.
     - serious
     - The CMFB senses X (kh_cell ties its sense inputs to xp, xn), so in
       hold the gates' common mode is held through C1. The pm bench breaks
       the common-mode loop at the sense inputs on X, in hold and in
       sampling.
     - pm and func at every corner, in CI
   * - DR11
     - With the CMFB on X, S3's charge displaces X, and the loop puts that
       step on the gates once S1 opens.
     - serious
     - S3 and S4 of two fingers, each with a one-finger dummy on X driven
       by phe_b, the complement of phe within 0.2 ns (0.055 ns at worst over
       the corners and crossings) and low while men is low.
     - the phase bench's rows phase_skew, phase_hold_end, phase_pass,
       phase_window, phase_early and phase_dummy_off at every corner, in CI
   * - DR12
     - A minimum S1 leaves too little signal-dependent charge for the ratio
       to show the technique.
     - moderate
     - S1 and S2 of four fingers. The ratio on the held current is 436 on
       the schematic and 450 extracted at tt, both bounded below by about
       230 by the simulator's resolution, and acquisition holds at every
       corner.
     - atten at tt and acq at every corner in both configurations, in CI
   * - DR13
     - i_o was read after the receiving cell's S1 had opened, on its
       switching edge.
     - serious
     - lin, func and offset read 1 ns before the receiving cell's S3 opens.
     - lin and func at every corner, in CI
   * - DR14
     - The noise floor of this topology lies near 7.5 nA.
     - serious
     - Three attempts recorded in the design notes (section 6): 8.45, 7.43
       and 7.06 nA, with the per-device shares. The row stays unmet with its
       best figure.
     - noise at tt, in CI, listed in the pending list
   * - DR15
     - The headroom budget used nominal resistors.
     - moderate
     - 22 and 24 kOhm, whose drop at ss_cold is 0.538 V of the 0.55 V
       budget at res_high and -40 C, with every stacked device saturated
       by 0.1 V at ss_cold.
     - lin (gain) and func at ss_cold, in CI, and the core bench
   * - DR16
     - The common-mode step budget did not follow from the attenuation
       row.
     - moderate
     - The atten bench prints E_on's parts (S3's and S1's common-mode
       steps through gm_p - gm_n, and the differential rest). A hand run at
       a tenfold tighter reltol moves E_on by 45 %, so E_on is not
       resolved and the check of 10 % is not met. Every tolerance tried
       gives E_on at least 23 times below the row's bound (design notes,
       section 5.8).
     - atten at tt, in CI, and the hand runs in the design notes
   * - DR17
     - The cell was not settled 2.5 us after the supply ramp at ss_cold,
       and the lin bench hid it.
     - serious
     - func prints the power-up time at every corner (1.0 to 2.0 us after
       the 10 us ramp). Every bench takes its first sample 4 us after its
       2 us ramp, past the 4.0 us that a 2 us ramp needs at ss_cold.
     - func at every corner, in CI, and the hand runs in the design notes
   * - DR18
     - Acquisition at ss_hot had too little margin for the extracted core.
     - serious
     - C1 of 12 units and the split resistors give 313.6 ns on the
       schematic and 326.2 ns extracted at ss_hot.
     - acq at every corner in both configurations, in CI
   * - DR19
     - The attenuation row passed on a Miller-on error below the
       simulator's resolution, whose parts cancelled. A tenfold tighter
       reltol moved E_on by 45 %.
     - serious
     - The Miller-on hold runs at reltol 1e-4, vntol 1e-9, abstol 1e-15
       and chgtol 1e-18 with a 1 ns step cap, from a settled state over the
       phases read. ratio_held counts E_on's parts by magnitude, and the
       bench prints the parts and both ratios. ``make atten-pair`` shows a
       tenfold tighter setting within 0.4 % of every part (design notes,
       section 5.8).
     - atten at tt, in CI, and ``make atten-pair``
   * - DR20
     - The model's injection runs held the inputs through the hold with no
       next cell, dropped the Miller-on step and took dv_cm from a first
       hold.
     - serious
     - The injection runs use the two-cell rig in its periodic state. The
       bench fails where the model's Miller-on step departs from the
       measured one by more than a factor of two. It found the outputs
       coupled to X (now shielded), the half-circuit gain of equation (7)
       and an amplifier input shift in hold, which the model now carries
       (design notes, sections 4.8, 9.8 and 9.9). It also fails on a
       non-positive Co1 and a hold table without its 17 levels, and prints
       model.gain_diff.
     - model bench at every corner, in CI
   * - DR21
     - The model treated each sample as a step, so its spectrum lacked the
       tracking distortion near Nyquist.
     - serious
     - Each side tracks the input over the sampling window with
       tau = C_G / gm at its present current. ``make sine`` runs a 64-point
       transistor sine at tt and ss_hot, and the datasheet sets H2, H3 and
       the largest spur beside the model's at the same frequency and length
       (design notes, sections 9.10 and 9.12).
     - model bench at every corner, in CI, and ``make sine``
   * - DR22
     - model.agree_na alone cannot tell a model from none: an ideal
       straight line scored 0.385 nA.
     - moderate
     - The bench prints the ideal line's score and model.gain_diff beside
       the agreement, and the datasheet states what they show.
     - model bench at tt, in CI
   * - DR23
     - Acquisition was measured on a step in the middle of a sampling
       phase, gentler than operation.
     - serious
     - acq.t_acq_ns is the real-operation case, timed from S1 closing, and
       acq.t_acq_edge_ns from the clock edge is printed (design notes,
       section 5.9).
     - acq at every corner in both configurations, in CI
   * - DR24
     - The phase rows were judged on copied switches and ideal node
       voltages.
     - moderate
     - The six rows are read in the two-cell rig with the extracted core
       (design notes, section 2.7). phase_early_tap still fails
       phase_early.
     - phase at every corner, in CI, and its planted fault
   * - DR25
     - The noise bench typed Co1 and C1, the best-fit tests never pinned
       the sign of the worst deviation, the offset's sigma hid its mean,
       the README called signoff's schematic label a mislabel, and the
       model had no module with ports nor committed parameter files.
     - moderate
     - The noise bench measures C1 and Co1 in its own run. The best-fit
       tests pin a negative worst deviation's sign and place, and an
       inverted sweep and a mid-rail gate both fail. The datasheet gives
       the offset's mean. The README says that four leaves are schematics
       and that pm and noise are static analyses. kh_cell_real wraps the
       model with real ports, its chain testbench runs in ``make test``,
       and ``make model-params`` copies one parameter file a corner into
       model/params.
     - noise at tt and the tests, in CI
   * - DR32
     - Nothing outside the core carries a wire load, and 0.5 fF from an
       output to its own side's X took the attenuation at tt to 10.2, and
       0.6 fF to the other side's X to 7.5.
     - serious
     - ``make atten-coupling`` runs atten at tt with 0.25 fF from each
       output to its own X and to the other X: 20.98 and 15.69, so the
       core's X routing stays. The whole cell keeps X apart from drains,
       outputs, inputs and clocks, and its configuration will judge atten
       on its extraction. The README and the datasheet name the nets that
       stay ideal until then (design notes, section 4.9).
     - ``make atten-coupling``, recorded
   * - DR33
     - The model ended its sampling window at S1's opening, where the
       Miller-on cell samples at S3's opening, and the design notes put the
       H3 gap at tt down to a time constant 24 % too long.
     - moderate
     - The window runs from S1 closing to S3 opening, both measured in the
       rig at every corner and written to the parameter file. The note is
       withdrawn. The H3 gap stays 3.24 dB at tt and 1.14 dB at ss_hot, and
       the lag testbench shows that it is the shape of each side's lag over
       the level, which C_G / gm_eff(i) does not carry (design notes,
       sections 9.10 and 9.12).
     - model bench at every corner, in CI, ``make sine`` and ``make lag``
   * - DR34
     - The Miller-on check compared the measurement with itself through the
       input shift read in the same hold, and equation (7) alone missed the
       measured step at ss_hot by a factor of 2.02.
     - serious
     - The model carries the measured Miller-on steps at +-4 uA. Equation
       (7) alone is printed against them at every corner, and its miss at
       ss_hot (0.496) is printed by the bench and recorded in the
       datasheet. Read at two hold lengths, the input shift is a settled
       step, and the drift found is the common-mode tail of the CMFB loop,
       which the model carries as a rate (design notes, sections 9.13 and
       9.14).
     - model bench at every corner, in CI
   * - DR35
     - The agreement row could not fail, and no planted fault moved a
       figure of the model.
     - serious
     - model.agree_ratio (0.614 at tt) is held at 0.8 or less by a project
       row, and its tests fail a straight line and a negated model. The
       model's own attenuation (83.4 at tt) is held at 10 or more, and
       cmfb_senses_y has a second entry aimed at it, which takes it to 1.03
       (design notes, section 9.15).
     - model bench at tt and its planted fault, in CI, and the tests
   * - DR36
     - The lock named the noise attempts as sentences, which signoff reads
       as files, so the row was never judged.
     - moderate
     - doc/records/noise_attempt_1.txt to _3.txt give each attempt's change,
       commit, command and printed lines, each rerun on its own commit.
     - noise at tt, in CI
   * - DR37
     - At fast PMOS, slow NMOS and 1.62 V the gain with mismatch falls below
       0.995, because vbpc does not track the source's lvt cascode.
     - serious
     - fs_lv_cold is the lock's fifth corner and gain_mismatch holds eight
       samples there. It reads 0.99313 and stays pending until the cascode
       bias tracks its device, the first gain attempt before the sources are
       drawn (design notes, section 7).
     - lin at fs_lv_cold with eight samples, in CI
   * - DR38
     - Long delay devices drove phase generator nets 0.85 V beyond the rails
       and gates to 2.8 V.
     - serious
     - L 1 devices into MIM capacitors (design notes, section 2.8).
     - phase rows at every corner, in CI
   * - DR39
     - The datasheet called the gate-step attenuation a held-current figure,
       and allowed clock edges of 1 ns or more, which slow edges break.
     - moderate
     - Both statements corrected, the circuit unchanged.
     - documents only
