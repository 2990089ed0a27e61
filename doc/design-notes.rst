.. ----------------------------------------------------------------------------
.. design-notes.rst  design failures met while building, with fixes
.. ----------------------------------------------------------------------------

==========================
kernelhold: design notes
==========================

Each note gives a failure met while the cell was built, its cause and its
fix. A figure names its bench and run. ``signoff sim`` runs are single
benches at one corner, a hand run is a copy of a testbench deck changed as
described, and CI means the ``signoff run`` of both configurations recorded
in the README. Figures are from the schematic unless they are marked
extracted, which means the drawn core's extraction inside the whole cell.

1. Memory pair and sources
==========================

1.1 PMOS source bias at ss_cold
-------------------------------

A cascoded pfet_01v8 source over 30 kOhm could not be biased at ss_cold:
vbp needed about 0 V and the cascode gate about -0.2 V. The first cut used
15 kOhm, the most that vbp allowed at L 1. The source device is now 60
fingers of W 2 at L 0.5, whose lower overdrive frees vbp for 24 kOhm (vbp
0.26 V at ss_cold, core bench). The cascode is pfet_01v8_lvt W 64 at L 1,
with its gate 85 mV above vbp. An all-lvt source was tried first and gave
only 5 to 12 MOhm, because pfet_01v8_lvt has a low output resistance at 0.2
to 0.3 V.

1.2 Acquisition at ss_hot
-------------------------

The memory resistor went from 19.4 to 22 kOhm for noise (section 6), which
lowered gm_eff and took acquisition at ss_hot from 306 to 367 ns with C1 at
15 units (acq bench, ``signoff sim``). C1 is now 12 units of 53 fF, which
gave 309 ns on the schematic and 322 ns extracted (``signoff sim``), and
313.6 and 326.2 ns once the amplifier's output capacitors were doubled for
noise (section 6, run of section 8). S1 of four fingers costs about 4 ns
against one finger. The time constant's spread from tt to ss_hot
stays near 1.3, as the architecture expects.

1.3 Bias mirror drift
---------------------

The reference mirror drifted by 3 % over corners because the sink's drain
voltage moved. A wide-swing cascoded NMOS mirror with matched drain
voltages holds the sources within 0.5 %.

1.4 Bias nets disturbed by the cascode drains
---------------------------------------------

The clock edges on the memory drains reached vnc through the cascode gates,
and vcm through the diode that stacked vnc on top of it. vnc and vcm each
carry 0.5 pF of MIM decoupling, and vcm has its own 1 uA branch.

1.5 Drain resistance read wrongly
---------------------------------

The core bench read 5 MOhm at first, because the bias shared by six
load-side sources was still drifting by about 50 nA/us. The two sides step
in opposite directions, so the bench now reads the difference of their
currents, which removes the drift. The drain resistance is 44 MOhm or more
at every corner (core bench, ``signoff sim``), and the same at a tenfold
tighter tolerance.

1.6 Source cascode length
-------------------------

An L 1.5 cascode raised its share of the output noise from 1.0 to 1.85 nA
a side. L 1 at the same width gives less noise and still 44 MOhm at ss_hot.

1.7 Start-up of the source replica
----------------------------------

A 1 uA replica branch through 240 kOhm, loaded by the wider source gates,
slowed the bias start-up to 2.86 us at ss_cold. The replica now runs at
2 uA (12 source fingers over a fifth of the resistor), which costs 1.8 uW.

1.8 Sink current with nf=2
--------------------------

A 2 uA sink drawn as one nf=2 device gave a 1.1 % current error against the
nf=1 reference device. Two copies of the reference device give the ratio
exactly.

1.9 vnc against the resistor corner
-----------------------------------

With 550 kOhm under an lvt diode, vnc moved about 2.5 times too far with the
resistor corner, which left 62 mV on the memory cascode at ss_hot and 53 mV
on the memory transistor at ff_hot. A standard-threshold diode over
400 kOhm gives 82 and 89 mV at ss_hot and 76 and 70 mV at ff_hot. At the
hot corners the window for both devices is only 145 to 170 mV, so both
cannot keep 0.1 V.

1.10 Slow settling of vcm after the ramp
----------------------------------------

vcm took about 7 us to settle after the supply ramp while it shared the vnc
diode, and the held gates' common mode drifted with it, by about 1 mV within
a hold phase. The attenuation testbench read this drift as injection error.
With its own branch, vcm is within 0.2 mV of its final value 2.5 us after the
ramp.

2. Phase generator
==================

2.1 Output switch opening too early
-----------------------------------

In the first cut Sout opened as early as the receiving cell's S1 (t_ho equal
to t_d + t_e). A longer hold-end delay fixed the margin.

2.2 Pass-through between cells
------------------------------

With t_ho 7.5 ns above t_d + t_e and t_no of 4.6 ns, the previous cell's
output switch closed 2.8 ns before this cell's own output switch opened, so
the new input current ran through the cell into the next one. The order
needs t_d + t_e + 2 ns < t_ho < t_d + t_e + t_no - 2 ns. The hold-end delay
(MN3 and MP4 into C3 and C4) and t_no (MP17 and MN18 into C17 and C18) now
give a t_ho margin of 3.57 ns and a pass margin of 4.04 ns at worst over the
five corners and the 24 crossings (phase bench, ``signoff sim`` on commit
fdf51df, section 2.8).

2.3 Delay spread over corners
-----------------------------

t_e and t_no ran over 10 ns at ss_hot, because long-channel delay is slowest
hot. Delay devices are lvt, because standard-threshold devices spread by 2.1
times. Each delay now charges a MIM capacitor, which does not follow the
process, so the delays spread with the device current alone: t_no runs from
9.6 ns at ff_hot to 23.3 ns at ss_hot, and the handover margins stay at
4.59 ns or more at the five corners (phase bench, CI run of commit c232007,
extracted core, section 2.8).

2.4 Leakage at ff_hot
---------------------

The phase generator drew 2.1 uA at ff_hot, 1.4 uA of it static leakage of
short pfets. The logic pfets are L 0.25 and every lvt pfet is L 1 or more.

2.5 phe_b one inverter late
---------------------------

phe_b was first taken from an inverter on phe, and lagged it by 0.21 to
0.47 ns. Both outputs now come from one node: phe through an inverter and
phe_b through a transmission gate of equal delay, then through equal
drivers, with a weak cross-coupled pair between the outputs that holds back
whichever edge moves first. The skew is 0.055 ns at worst over the corners
and the crossings (phase bench, ``signoff sim``).

2.6 Rise and fall imbalance
---------------------------

The cross-coupled pair's NMOS fights the driver's pull-up, so rising edges
were delayed more than falling ones, 0.12 ns at sf with a W 1.5 driver
PMOS. W 2.5 balances the edges.

2.7 Phase testbench
-------------------

The phase rows were first read on one kh_phase loaded by copied switch
devices, ideal node voltages and 10 fF wire estimates, with both handover
margins derived from one generator. The drawn core's gate loads never
reached them. They are now read in the two-cell rig with the extracted
core, in period 2 after a 0.5 us ramp. The hold-end margin is A's Sout
opening less B's S1 opening at A's rising clock edge, and the pass margin is
A's Sout closing less B's Sout opening at A's falling edge. The Miller-off
levels come from a second transient of the same deck with men low, and the
supply current of one generator is no longer printed, because the rig feeds
each cell from one supply. Period 2 agrees with period 3 within 0.02 ns and
0.5 ps of skew. At the default reltol the slow delay-chain edges moved the
margins by up to 0.7 ns, so the bench runs trap at reltol 1e-4, which agrees
with 1e-5 within 0.03 ns of every margin and 1 ps of skew (``signoff sim`` at
tt on commit ea3eff1, extracted core). The skew is measured with trig and
targ, because a crossing time from ``meas when`` keeps seven digits.

2.8 Delay-chain nets beyond the rails
-------------------------------------

The delay chains were built from long devices (MN3 at L 12, MP4 at L 5,
MP17 at L 7, MN12 and MN18 at L 5, and stages at L 2 and L 3). As such a
device switches, its channel charge goes into its own drain, which carries
only the next gate. ckd1 swung from -0.76 to 2.53 V at tt, and over the
five corners the nets of both generators reached 0.67 to 0.76 V beyond a
rail, and the gate-source voltages 2.29 to 2.72 V, against the 1.95 V range
of the kit's 1.8 V devices (phase bench, ``signoff sim`` on commit 830f66c,
extracted core). No bench compared an internal net with the rails, so every
run passed.

For a delay t made by a device of length L charging its node, the channel
charge against the node's capacitance grows as L squared over t, the
channel's transit time against the delay. An always-on long device in
series with a short switch still reached 1.13 V beyond a rail at tt,
because its channel forms and vanishes at each edge from the source side.
Devices of L 2 into MIM capacitors left samp2 0.13 V below vss at ff_hot,
through half the channel of its conducting device.

Each delay is now an L 1 lvt device charging a MIM capacitor of 55 to
160 fF (C3, C4, C10, C12, C17, C18), and the inverters that follow a slow
net are logic inverters. In each NAND the input that changes first on both
edges drives the device at vss, so the inner node is never left floating at
vss when its lower device turns off. That node reached 0.38 V below vss in
the other order. Nets that a neighbour's edge couples into carry 10 fF (ckd,
hold_en, samp_b, samp1, hold_b, and phe and phe_b alike), MP7a is weak so
that hold_en rises slowly, and the phs_b and phh_b inputs of the NANDs are
W 0.42. The phase bench writes every net of both generators, and
tcl/phase.tcl reads the worst excursion beyond a rail and the worst
gate-source voltage over both clock edges of periods 1 and 2 with Miller
on, taking the source as the terminal that turns the device on harder. The project's rows hold them at 0.3 V and at 1.95 V, or
the supply where that is higher, plus 50 mV.

On commit fdf51df the nets stay within 0.075 V of the rails (fs_lv_cold),
and the gate-source voltage reads 1.849 V at tt and 2.020 V at ff_hot
(``signoff sim`` at the five corners, extracted core). With reltol 1e-5 and
a 0.05 ns step cap these read 1.847 and 2.023 V, the excursions 0.055 and
0.043 V against 0.049 and 0.040 V at tt and ff_hot, and the handover margins
agree within 0.02 ns (hand copy of the deck, ``signoff sim`` at tt and
ff_hot). The largest remaining excursions are the outputs'
own edges. At ff_hot phe rises 40 mV above vdd just before it falls, and
phh_b and phs_b are kicked by the core's drain steps through Sout and S1.
At the crossings at 1.98 V and -40 C these reach 0.082 V and put the
gate-source voltage at 2.032 to 2.061 V in the six crossings at 1.98 V
and -40 C, against 2.03. The old generator reached 0.085 V on phh_b there. The
crossings carry no row.

The static current of one generator at ff, 1.98 V and 125 C is 42 nA with
the clock low and 30 nA with it high (hand run of kh_phase alone on its
netlist of commit fdf51df), against 16 and 35 nA before. The cell's supply
power at tt reads 93.4 uW against 91.2 uW (power bench, CI run of commit
c232007).

The sampling switch S3 now opens 4.0 ns after the clock falls at tt and
4.9 ns at fs_lv_cold (3.0 and 3.1 ns before, phase bench, ``signoff sim`` on
commits fdf51df and 830f66c). The lin bench reads i_o 1 ns
before B's S3 opens, which at fs_lv_cold was 2.1 ns after the clock edge,
inside the edge's own ripple of i_o. The settled current is the same with
either generator (3979.7 nA at +4 uA), and the gain there reads 0.99529 in
place of 0.99557. A shorter t_d reads the gain higher again (0.99541 with
C10 at 30 fF) by reading closer to the edge, not by holding better (lin at
fs_lv_cold without its samples, ``signoff sim`` on build copies of the
netlists, with i_o saved and plotted). CI's lin deck at fs_lv_cold, rerun by
hand at reltol 1e-4, reads the gain at 0.99531 and sig_err at 1.371 nA,
against 0.99529 and 1.364 nA at its own setting (run of commit c232007,
extracted core), so the row holds at both.

3. Miller amplifier
===================

3.1 CMFB margin
---------------

The hold load on Y is only about 0.1 pF, and the CMFB's internal poles sat
near its unity-gain frequency (21 deg of margin). A MIM capacitor on each
output and shorter diode and load devices fixed it. The capacitors are now
1 pF (section 6).

3.2 Noise of the folding sinks
------------------------------

The sinks gave twice the input pair's noise. A larger tail and resistor
degeneration of the sinks, which costs less noise per volt of headroom than
overdrive does, brought the amplifier to 19 nV/rtHz at 1 MHz.

3.3 Output common mode over corners
-----------------------------------

The tail mirror and the sinks were fed from different references and the
output common mode moved by 25 to 40 mV. vbn now comes from vbp through a
long-L mirror, which holds it within 13 mV of vcm.

3.4 Gain at ss_hot
------------------

The NMOS cascode went into triode at ss_hot because the fold node rose by
0.15 V from cold to hot, and the gain fell to 41 dB. Less drop on the sinks,
a shorter bias device and wider cascodes restore 60 dB.

3.5 Common-mode charge of S1
----------------------------

With the CMFB sensing Y, X floated in hold and S1's common-mode charge met
only C3 and the gate's own capacitance. It stepped both gates by about
1.5 mV, and gm_p - gm_n turned that into a held-current error of 1.07 nA
with Miller on against 0.71 nA with it off (atten bench, CI of the first
whole circuit). The CMFB now senses X, so in
hold it keeps the gates' common mode through C1 and S1's common-mode charge
ends on C3. The pm bench breaks the common-mode loop at the sense inputs on
X.

3.6 S3's charge with the CMFB on X
----------------------------------

S3 opens while S1 still ties the gate to the diode, so its charge is left
across C1 on the X side. Once S1 opens, the CMFB returns X and moves the
gates by that step. S3 and S4 are now two fingers, each with a one-finger
dummy on X driven by phe_b. With the matched phe_b the S3 part of the
Miller-on error is 0.024 to 0.033 nA at tt (atten bench, extracted, in the
run behind the README and the hand runs of section 5.8).

3.7 Start-up of the amplifier bias
----------------------------------

The amplifier's own bias chain (ibn into a long-L diode, then vbp and vbn)
charges the large sink gates from microamps, so after a fast supply ramp the
folding sinks stayed off for about 2 us and X and Y sat near 0.8 V at
ss_cold (a hand run of the func deck with a 2 us ramp, on the netlists
before the source and bias rework of section 1). After a 2 us ramp the
cell's samples settle within 8 nA 4.0 us after the ramp at ss_cold and 3.0
us at tt and ss_hot (hand runs of the func deck with the ramp shortened,
extracted). After the specified 10 us ramp the power-up time is 1.0 to 2.0
us. The lin and acq benches therefore take their first sample 4 us after
their 2 us ramp. atten and offset, which run at tt, ramp the supply in
0.5 us and read 4.5 to 5 us after it (section 5.5).

4. Core layout
==============

4.1 Connections of the second side
----------------------------------

The right-hand copies of some vias landed on the p side's bus height, so gn
and dn were open and LVS failed. The n-side vias use each net's own height.
After the clock bars were reordered, the pin labels sat on the wrong metal
and LVS swapped the clocks. The labels follow the bars.

4.2 Substrate ring corners
--------------------------

Overlapping contact strips at the ring corners broke the local-interconnect
and contact spacing rules. The sides' contacts stop short and are joined by
li and metal1 only. Two metal3 shields 0.1 um apart, and a metal1 via against
a tap with two-finger S1, were moved.

4.3 X coupled to the drain
--------------------------

The xp and dp risers first ran side by side (3.5 fF). X is a virtual ground
in hold, so a drain step moves the gate by C_xd/C1 of itself, about 0.5 % of
gain. S1 and Sout sit at the axis with dp rising inside the ring, S3 and its
dummy further out, and outp leaves on metal4 over a vss plate. The extracted
xp-to-dp capacitance is 0.006 fF.

4.4 Gate capacitance of the MIM units
-------------------------------------

Magic counts metal4 over metal3 inside a MIM as wiring, about 3 fF a unit
onto G. A narrow top-plate contact and narrow gate strips cut this. About
15 fF a gate remains, which is extraction over-count and would not be there
in silicon.

4.5 Head resistance of split resistors
--------------------------------------

Interleaving R1 and R2 needs each as two strips in series, and the second
head adds about 1 kOhm (5 %), which cost 11 ns of acquisition at ss_hot when
the schematic held one strip. The schematic now holds both halves (two
res_high_po of L 10.09 each, 22.0 kOhm in all at tt), so extraction and
schematic agree.

4.6 Drain-to-gate wiring and the Miller-off error
-------------------------------------------------

Extracted, the Miller-off error E_off rose from 6.2 to 11.5 nA (atten bench,
tt). The extraction holds 1.7 fF from dp to gp. In hold dp moves by the
drain step to the next cell's diode voltage, about 0.12 V at full scale and
of opposite sign on the two sides, and that charge lands on the gate. With
Miller off the gate capacitance is about 0.9 pF, which makes about 5 nA of
held current. With Miller on the same charge meets C_M and stays below
0.2 nA. The row holds either way, so the coupling is left as drawn.

4.7 Symmetry left open
----------------------

The clocks enter on the axis and are exactly mirrored. The X, Y, gate and
drain buses come in p and n pairs at two heights and are not twisted, so the
mirror symmetry is not exact there, and the C1 array's left-hand units are
mirrored, which leaves its common centroid about 0.05 um off. The arrays have
no dummy units. The offset row (0.57 nA sigma over 20 samples, extracted)
shows no cost from either, but the systematic part of this asymmetry is not
in the mismatch run and has not been measured on its own.

4.8 Output wiring coupled to X
------------------------------

X is a virtual ground in hold, so a charge that reaches it moves the gates
about a hundred times more than the same charge on a gate (section 9.9). The
outp and outn wires left on metal4 over a vss plate, and their fringe to the
X risers was 34 aF a side. In hold the output takes the drain step to the
next cell's diode voltage, so that coupling put a signal-dependent charge
on X. At tt it cancelled S1's own Miller-on error almost exactly, to 0.35 uV
against 5.7 uV with the coupling taken out of the netlist (hand runs of the
atten deck's Miller-on half at the tight setting, extracted). vss strips on
metal4 now flank both outputs, and the plate is wider, which leaves
1.7 aF. The Miller-on error now follows equation (7) and no longer rests
on a cancellation that other corners need not repeat.

4.9 Margin of the attenuation to wiring
---------------------------------------

Outside the core the nets between the blocks are ideal until the whole cell
is drawn, and 0.5 fF from an output to its own side's X took the attenuation
at tt from 73 to 10.2. ``make atten-coupling`` runs atten at tt with
0.25 fF from each output to X, added to a build copy of the whole cell, on
its own side and then on the other side. The ratio fell to 20.98 and 15.69
(differential part of E_on 0.483 and -0.670 nA, against -0.093 nA without
the coupling), from 73.1. Both hold the limit of 10, so the core's X routing
was left as it is. Tens of micrometres of parallel wire reach such a
coupling (design review, DR32), which is why the whole cell keeps X apart
from the outputs, the drains and the clocks. The runs used the netlists of
commit cf64f4f, with the core extracted and the other blocks as schematics.

5. Testbenches
==============

5.1 Input node floating between phases
--------------------------------------

With the dump switch on the steering generator's sampling phase, the 50 MOhm
input node floated for about 5 ns at each change of phase and ran into the
switch junctions. The dump switch closes on A's own hold phase, from a
fourth phase generator, which makes before the switch into A breaks.

5.2 Hold operating point at 125 C
---------------------------------

In the stability testbench the amplifier inputs float in hold, and at the
hot corners the early switches' leakage set them far from vcm. Inductors of
1 TH from Y to X close the early switches at DC only, so the operating point
is the one a hold phase starts from.

5.3 ngspice control blocks
--------------------------

``compose`` reads "0 -4" as one difference, so negative values are
bracketed. Vectors made with ``let`` stay in the plot of the analysis that
made them, so results carried across analyses are kept in shell variables.
Measurement lines print their own result as "name = value", which signoff
would take as a figure, so they are sent to /dev/null.

5.4 Model bins in hand runs
---------------------------

Decks run by hand without ``set ngbehavior=hsa`` give nf > 1 devices the
wrong model bin or abort on a negative Pclm. ``signoff sim`` sets it.

5.5 Tolerances and simulation time
----------------------------------

The lin deck at tt with reltol 1e-4, abstol 1e-13 and chgtol 1e-17 gave a
gain of 1.001287 on the first cut, and the default tolerances gave 0.99995,
an error of 0.13 % made by the simulator. reltol 3e-4 alone gave 1.001274,
so the lin, func, acq and atten testbenches used it.

On the extracted core the whole signoff run took 87 CPU-minutes, over the
70 that the plan allows. In lin at tt, 70 % of the CPU time goes into device
evaluation, 70 % of the time points lie in the 22 ns after each clock edge,
where the four phase generators (240 of the rig's 480 MOS devices) switch
together, and the rest step at the 5 ns cap. With the current netlists the
default reltol moves lin's gain by 6e-6 at tt and 4e-5 at ss_cold and its
sig_err by 0.05 nA at most against a tenfold tighter reltol, so lin, func
and acq now run at the default with a 20 ns step cap (acq keeps 5 ns,
because 20 ns shortened t_acq by 28 ns). lin at tt went from 70283 to 38264
Newton iterations. atten kept reltol 3e-4 at the time, since any change of step or
tolerance moved its then unresolved ratio_held by 30 to 40 %. It now runs
its Miller-on hold at a tight setting (section 5.8). The
offset and atten testbenches ramp the supply in 0.5 us and read one period
earlier. Two 12 us offset runs with that ramp (seeds 1 and 2) read
within 0.01 and 0.06 nA of their settled values in period 5, and 0.5 and
5.8 nA off in period 4, so the reading stays in period 5. bypass=1 saved 30 % of device evaluation and raised
sig_err to 2.85 nA, and trap at reltol 1e-3 gave 0.68 nA, so neither is
used.

5.6 Reading instant of the held current
---------------------------------------

i_o was read 2 ns before A's Sout opened, which falls 1.6 ns after B's S1
has opened, on B's own switching edge (about +26 nA at 4 uA). The lin, func
and offset benches now read 1 ns before B's S3 opens, while B is still
diode-connected. The gain at tt moved from 1.005 to 0.998 on the same
netlists. func reads B into its load 1 ns before A's next S3 opens.

5.7 Parts of the Miller-on error
--------------------------------

The atten bench first took S3's common-mode step as the step of X between
the clock edge and S1's edge, read on S1's edge itself. The gates follow X
through C1 while S1 still ties them to the diode, and S1's edge couples into
both, so the reading held 2.4 mV of S1's step. S3's part is now the change
across C1 (X less G, common mode) read 1 ns before S1's edge starts, and
S1's part is the rest of the common-mode step at the end of hold.

5.8 Simulator error of the Miller-on error
------------------------------------------

E_on lay below what the transient resolves. Hand runs of the atten deck at
tt on the extracted core, with everything else as in the bench, gave the
following values at the landed setting.

.. list-table::
   :header-rows: 1

   * - Integration
     - E_on (nA)
     - S3 part
     - S1 part
     - Differential part
   * - gear, reltol 3e-4 (the landed bench)
     - 0.026
     - -0.027
     - 0.062
     - -0.009
   * - gear, reltol 3e-4, step at most 1 ns
     - 0.050
     - -0.026
     - 0.083
     - -0.007
   * - gear, reltol 1e-5
     - 0.011
     - -0.024
     - 0.045
     - -0.010
   * - trap, reltol 3e-4
     - 0.007
     - -0.033
     - 0.042
     - -0.003

A tenfold tighter reltol moved E_on by 45 %, because E_on is the sum of parts
that cancel and the default vntol (1 uV) and chgtol (1e-14 C) do not control
a fraction of a microvolt. The bench now runs the Miller-on hold at reltol
1e-4, vntol 1e-9, abstol 1e-15 and chgtol 1e-18 with a 1 ns step cap, from
the start of the sampling phase of +4 uA to the end of the hold of -4 uA,
and the rest loose. ngspice applies an option changed at a ``stop`` to the
resumed run only when the run was started by ``run`` from a ``.tran`` line,
not by a ``tran`` command (section 5.10). The row counts E_on's parts by
their magnitudes, and the bench prints the signed sum beside it.

On the layout before section 4.8, hand runs of the windowed deck gave the
parts below. The window of the bench agrees within 0.3 % with reltol 1e-5,
and with a run that was tight from the start, whose parts were -0.0236,
0.0407 and -0.0107 nA. A window that starts 0.3 us before the first S1
opening, so that the circuit has not settled at the tight setting, is 10 %
off in the S1 part, so the window starts a whole sampling phase earlier.

.. list-table::
   :header-rows: 1

   * - Tight window
     - S3 part
     - S1 part
     - Differential part
     - ratio_held
   * - from 4.99 us, reltol 1e-5
     - -0.0237
     - 0.0413
     - -0.0107
     - 152.6
   * - from 4.99 us, reltol 1e-4
     - -0.0238
     - 0.0412
     - -0.0107
     - 152.5
   * - from 5.3 us, reltol 1e-5
     - -0.0237
     - 0.0455
     - -0.0109
     - 144.0

``make atten-pair`` runs the bench and a copy with reltol and vntol ten
times tighter over the window, side by side. On the shielded layout (commit
9542eea, extracted) they give ratio_held 73.080 and 73.081, S3 parts
-0.02379 and -0.02371 nA, S1 parts 0.04133 and 0.04143 nA and differential
parts -0.09256 and -0.09254 nA, so every part agrees within 0.4 %. The bench
takes 7.8 CPU-minutes at tt and the tighter copy 16.

5.9 Acquisition in operation
----------------------------

acq stepped the input 300 ns into a 2 us sampling phase, which the cell
never sees. In operation it holds -4 uA and samples +4 uA from the start of
the sampling phase, and the input reaches it through the input switch as
S1 closes. The bench now takes that case, timed from S1 closing (phs_b
through half the supply), and prints the time from the clock edge beside
it. At ss_hot S1 closes 28.5 ns after the edge, and acquisition took
318.2 ns from S1 and 346.7 ns from the edge (``signoff sim`` at ss_hot,
commit a511d2a, extracted core).

5.10 Options at a stop
----------------------

The tight window of atten first did nothing: after ``stop when time >``,
``option reltol=...`` and ``resume``, the time points were as many as with
no change. The ``option`` command sets the circuit's default task, and a
``tran`` command runs a task of its own that resume keeps. A run started by
``run`` from the deck's ``.tran`` line uses the default task, and then the
changed options take effect on resume (a small RC deck gave 94 points loose
and 527 with the options tightened at the stop). The Miller-off run of atten
is a ``tran`` command with its own 5 ns step cap.

6. Noise
========

The noise row is an estimate from .noise and kT/C (noise bench, tt). Three
attempts were recorded, each on the netlists of its time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Total
     - Frozen
     - Hold
     - Direct
     - Run
   * - 1
     - first cut, R_n 19.4 and R_p 15 kOhm
     - 8.45
     - 4.8
     - 2.1
     - 6.6
     - CI of the first whole circuit, schematic
   * - 2
     - resistor split, R_n 22 and R_p 24 kOhm within 0.55 V at ss_cold
     - 7.43
     - 4.56
     - 1.73
     - 5.60
     - ``signoff sim``, extracted
   * - 3
     - amplifier output capacitors 0.5 to 1 pF
     - 7.06
     - 4.57
     - 1.45
     - 5.18
     - ``signoff sim``, extracted

All figures are nA rms of differential held current. The bench carried
Co1 and C1 as typed constants of 30 fF and 0.8 pF for the frozen part's
V_G - (1 + Co1/C1) V_X. It now measures both by AC injection in hold in its
own run (96.3 and 646.1 fF at tt) and forms the frozen spectrum from those
of V_G, V_X and V_G - V_X, which carry their correlation. On the attempt 3
netlists that gives 7.15 nA (``signoff sim`` of noise at tt, commit a511d2a,
extracted core). Attempt 2 on the
schematic with C1 at 15 units went from 8.22 to 7.60 nA. In attempt 3 the
schematic went from 8.13 to 7.55 nA with 1 pF and to 7.28 nA with 2 pF,
which was not taken because acquisition at ss_hot then passes 315 ns on the
schematic. S3 and its dummies at twice the width gave 8.04 nA against 8.13
and were not taken. S3's own share is small (below 0.01 nA of the direct
part), and the charge that S3 freezes on X is part of the frozen term,
which neither change moved.

The direct part is A's output noise in hold seen through B's sampling
response. Its shares by device, weighted by that response, were taken from
hand runs of the noise deck with a per-device noise summary. The following
table gives them in nA rms, with the share of the power.

.. list-table::
   :header-rows: 1

   * - Part
     - Attempt 2 (schematic, C1 15 units)
     - Attempt 3 (extracted)
   * - R_p, both sides
     - 3.29 (27 %)
     - 3.07 (31 %)
   * - R_n, both sides
     - 3.34 (28 %)
     - 3.08 (31 %)
   * - memory transistors and cascodes
     - 2.35 (14 %)
     - 2.15 (15 %)
   * - source devices
     - 1.92 (9 %)
     - 1.40 (6 %)
   * - source cascodes
     - 1.73 (7 %)
     - 1.00 (3 %)
   * - amplifier
     - 1.76 (8 %)
     - 1.74 (10 %)
   * - next cell and output switches
     - 1.55 (6 %)
     - 1.15 (4 %)
   * - total
     - 6.33
     - 5.55

The resistors give about 60 % of the direct part. Their noise current
per side is near 4kT/R over the noise bandwidth of the next cell, and the
frozen part has the same form, so both fall only with larger resistors or a
narrower bandwidth. The headroom at res_high and -40 C bounds the
resistors (0.538 V of the 0.55 V budget at ss_cold, core bench), and
acquisition at ss_hot bounds the time constant at tt. The next cell's
response also has a shelf from about 10 to 100 MHz, where C1 and C3 return
through the amplifier's output rather than to ground, which lifts its noise
bandwidth to about twice 1/(4 tau). The 1 pF output capacitors lowered that
shelf. The best figure is 7.06 nA on the extracted core. Reaching 5 nA needs
a change of topology, for example a narrower sampling bandwidth in the last
part of the sampling phase, or a time constant that tracks the MIM against a
replica so that its corner spread no longer costs noise.

7. Crossed corners and mismatch
===============================

The lin and func benches were run once at each of the 24 crossed corners
(``make crossings``: every process at both supply ends and both temperature
ends, with the passives opposite to the transistors, both ways for sf and
fs), on the extracted core. The following table gives their figures. No row
was missed, so no crossing became a row. The narrowest margin is the gain at
fs with high passives, 0.99536 at 1.62 V and 125 C against 0.995. The drain
step to the next cell's diode voltage through the drain node's resistance
(section 1.5) sets the gain error, and it is largest there.

.. list-table::
   :header-rows: 1

   * - Process
     - Supply (V)
     - Temperature (C)
     - R and C
     - sig_err (nA)
     - gain
     - function (nA)
     - power-up (us)
   * - ss
     - 1.98
     - -40
     - low
     - 0.2876
     - 0.99827
     - 10.82
     - 1.002
   * - ss
     - 1.98
     - 125
     - low
     - 1.0413
     - 0.99749
     - 18.76
     - 1.003
   * - ss
     - 1.62
     - -40
     - low
     - 0.3401
     - 0.99816
     - 12.15
     - 2.004
   * - ss
     - 1.62
     - 125
     - low
     - 1.0892
     - 0.9973
     - 20.43
     - 1.004
   * - ff
     - 1.98
     - -40
     - high
     - 0.5209
     - 0.99787
     - 10.18
     - 1.001
   * - ff
     - 1.98
     - 125
     - high
     - 1.3174
     - 0.99746
     - 18.11
     - 1.002
   * - ff
     - 1.62
     - -40
     - high
     - 0.9298
     - 0.9975
     - 19.84
     - 2.002
   * - ff
     - 1.62
     - 125
     - high
     - 1.7334
     - 0.99657
     - 27.83
     - 1.003
   * - sf
     - 1.98
     - -40
     - high
     - 0.6621
     - 0.99795
     - 12.92
     - 1.002
   * - sf
     - 1.98
     - -40
     - low
     - 0.6941
     - 0.99791
     - 13.38
     - 1.002
   * - sf
     - 1.98
     - 125
     - high
     - 1.6385
     - 0.99704
     - 22.77
     - 1.003
   * - sf
     - 1.98
     - 125
     - low
     - 1.1967
     - 0.99728
     - 20.43
     - 1.003
   * - sf
     - 1.62
     - -40
     - high
     - 0.7909
     - 0.99779
     - 15.4
     - 2.003
   * - sf
     - 1.62
     - -40
     - low
     - 0.79
     - 0.99775
     - 15.15
     - 2.003
   * - sf
     - 1.62
     - 125
     - high
     - 1.7488
     - 0.99661
     - 26.82
     - 1.004
   * - sf
     - 1.62
     - 125
     - low
     - 1.2547
     - 0.99713
     - 21.97
     - 1.004
   * - fs
     - 1.98
     - -40
     - high
     - 0.4146
     - 0.99824
     - 9.17
     - 1.002
   * - fs
     - 1.98
     - -40
     - low
     - 0.2976
     - 0.99841
     - 8.46
     - 1.002
   * - fs
     - 1.98
     - 125
     - high
     - 0.7731
     - 0.99806
     - 13.39
     - 1.002
   * - fs
     - 1.98
     - 125
     - low
     - 0.9505
     - 0.99827
     - 12.29
     - 1.002
   * - fs
     - 1.62
     - -40
     - high
     - 1.4439
     - 0.99552
     - 37
     - 2.002
   * - fs
     - 1.62
     - -40
     - low
     - 0.3515
     - 0.99816
     - 13.1
     - 1.002
   * - fs
     - 1.62
     - 125
     - high
     - 1.8744
     - 0.99536
     - 38.35
     - 1.003
   * - fs
     - 1.62
     - 125
     - low
     - 1.1496
     - 0.99782
     - 16.65
     - 1.003

The phase bench was run at the same crossings on commit fdf51df, with
kh_phase a schematic and the core extracted. The worst figures there are a
skew of 0.116 ns (sf, 1.62 V, -40 C, high passives), a t_ho margin of
3.57 ns (sf, 1.98 V, -40 C, low passives), a pass margin of 4.04 ns and a
guard of 2.44 ns (fs, 1.98 V, -40 C, low passives), and a window of 479.1 ns
(sf, 1.62 V, 125 C, high passives). The excursion beyond a rail reaches
0.082 V and the gate-source voltage 2.061 V (sf, 1.98 V, -40 C, high
passives), on the outputs' own edges (section 2.8).

Five fixed-seed mismatch samples at tt (``make mismatch``, extracted core)
gave the following spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Sigma
   * - lin.sig_err_na
     - 0.317
     - 0.416
     - 0.040
   * - lin.gain
     - 0.99826
     - 0.99833
     - 0.00003
   * - lin.offset_na (intercept of the fit)
     - -0.89
     - 0.45
     - 0.57
   * - atten.ratio_held
     - 86
     - 730
     - 263
   * - atten.ei_on_na
     - 0.016
     - 0.133
     - 0.044
   * - atten.ei_off_na
     - 11.41
     - 11.71
     - 0.11

Mismatch moves E_on within the spread that the simulator alone gives
(section 5.8), and the lowest ratio still holds 8.6 times the row's bound.

The lock's fifth corner, fs_lv_cold (fast PMOS, slow NMOS, 1.62 V, -40 C,
high R and C), runs every row that runs at every corner. The CI run of
commit 0250337 (extracted core) gave there sig_err 1.387 nA,
gain 0.99557, acquisition 285.1 ns from S1 closing, function 36.96 nA, phase
margins 78.0, 84.8 and 80.0 deg, a phe_b skew of 0.040 ns and a window of
490.1 ns, and the model's SFDR 72.2 dB. Eight fixed-seed samples of lin put
the gain between 0.99418 and 0.99643 with a sigma of 0.00080, so its mean
less three sigma is 0.99313 and the row gain_mismatch misses 0.995. The
source's pfet_01v8_lvt cascode keeps 0.104 V against a saturation voltage of
0.085 V there, its gds rises to 40 uS against 2.9 uS at tt, and vbpc does not
follow that device (operating point of the design review, DR37, not rerun
here). The row stays pending until the cascode bias tracks it.

8. Schematic and extracted
==========================

Every row was run on the schematic (``signoff sim`` with ``--schematic``)
and extracted (the ``signoff run`` behind the README's table) on the same
netlists. The following table gives each as schematic / extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - lin.sig_err_na (nA)
     - 0.294 / 0.336
     - 0.428 / 0.465
     - 1.046 / 1.054
     - 0.869 / 0.853
   * - lin.gain
     - 0.99825 / 0.99830
     - 0.99791 / 0.99793
     - 0.99694 / 0.99706
     - 0.99767 / 0.99786
   * - acq.t_acq_ns (ns)
     - 236.0 / 247.8
     - 268.3 / 279.5
     - 313.6 / 326.2
     - 212.7 / 224.6
   * - pm.pm_hold_deg (deg)
     - 74.4 / 78.9
     - 72.1 / 76.9
     - 76.8 / 80.3
     - 77.3 / 81.2
   * - pm.pm_cmfb_deg (deg)
     - 85.0 / 86.1
     - 85.5 / 86.6
     - 84.8 / 85.8
     - 84.9 / 85.9
   * - pm.pm_sample_deg (deg)
     - 82.2 / 81.9
     - 79.7 / 79.1
     - 84.0 / 82.9
     - 84.7 / 84.4
   * - func.err_max_na (nA)
     - 11.8 / 11.0
     - 14.5 / 14.2
     - 23.1 / 21.9
     - 17.2 / 15.0

At tt alone, the attenuation ratio is 436 / 450 (both below the simulator's
resolution of E_on, section 5.8), with E_off 5.26 / 11.51 nA (section 4.6),
the noise estimate 7.55 / 7.06 nA and the power 91.15 / 91.22 uW.
Extraction adds about 12 ns of acquisition at every corner and 4 to 5 deg of
hold phase margin, from the bottom-plate and wiring capacitance on X, G and
the drains. The extracted X-to-Y capacitance (Co2) is 1.02 fF on the p side
and 1.04 fF on the n side, against C1/200 (3.2 fF for 12 units). The core is
79.2 by 80.5 um (6375 um2), with 214 fF of extracted wiring capacitance.

9. Model
========

The model's parameters come from block runs at each corner (the ``model``
bench). The failures below were met while those runs were built. Figures
are from ``signoff sim`` runs of the model bench on the extracted core.

9.1 Inductors in the step run
-----------------------------

The step run for the time constant uses the stability testbench's rig,
whose 1 TH inductors from Y to X are open above 1 Hz. In a transient they
made the first step fail with a time step too small at 15 fs and 171 V on
the source resistors. The early switch is closed while sampling, so the step
run cuts the inductors to 1 nH first.

9.2 Gate forcing in hold
------------------------

The DC transfer in hold needs the gates at their sampled voltages, and the
AC runs need them free. The gates are forced from the sampling run's table
by a B source behind a resistor of 1 mOhm for the DC sweep and 1 GOhm for
the AC runs. The AC fit counts the 1 GOhm resistor's current. In a hand run
of the fit on the block runs at tt (extracted, with the kit's start-up
file), the eight unknowns (C1, C3, Cg, Co1, Co2 and three leakage
conductances) left 0.07 % of the injected current unexplained and gave Co2
of 1.01 fF, the value read from the extraction (section 8). The model bench
prints co2_ff 1.009 at tt in the run behind the README's table.

9.3 S1 closing past the run at slow corners
-------------------------------------------

The hold run ended 25 ns after the clock's rising edge, which was enough at
tt and ff_hot. At ss_cold and ss_hot S1 had not closed by then, the
measurement of the sampling window failed and the run was void. The hold
run now ends 80 ns after the edge.

9.4 First hold against the periodic state
-----------------------------------------

The hold run starts from the sampling operating point and holds once, at
five levels with Miller on and five with it off, to keep the model bench
near one minute a corner. In the run behind the README's table (extracted,
tt) its common-mode gate step with Miller on is 60 uV at zero input and
63 uV at +4 uA, where the atten testbench, three periods into a clocked
run, finds 128 uV at +4 uA. The common-mode term
(gm_p - gm_n) dv_cm is below 0.2 nA at full scale either way, so this
difference is left in the model. A hand run of four clocked periods at zero
input was first made without the kit's start-up file (section 5.4) and
showed a step of 2 mV, which is that trap again, not the circuit.

9.5 Model figures with the CMFB on Y
------------------------------------

The planted fault cmfb_senses_y ties the CMFB sense inputs to Y, as in the
first cut. The model figures below are from ``signoff sim`` of the model
bench at tt on commit 28d1903 and on a copy of it patched with the fault. The
atten figures are from the run behind the README's table and from its
faults check.

.. list-table::
   :header-rows: 1

   * - Figure
     - CMFB on X (design)
     - CMFB on Y (fault)
   * - model.gain
     - 0.99909
     - 1.0016
   * - model.sig_err_na (nA)
     - 0.172
     - 0.204
   * - model.agree_na (nA)
     - 0.311
     - 0.196
   * - atten.ratio_held
     - 458.9
     - 2.26

With the loop on Y, S1's common-mode charge stays on the gates (cm_s1_uv
5918 uV in the atten run with the fault, against 167 uV), and the
(gm_p - gm_n) dv_cm term turns it into a held error that grows with the
input. The model takes that step from its hold run, so its gain moves by
0.0025. The atten row fails at 2.26, which is how CI catches the fault.

9.6 One-point AC gain run
-------------------------

The amplifier gain was first read from ``ac lin 2 100 200``, which gave a
single point, and the wave reader refused the table as shorter than two
points, so the model bench failed at every corner. The run is now
``ac lin 3 100 300`` and the gain is read at 100 Hz.

9.7 Source-resistor fault under the power limit
-----------------------------------------------

The planted fault source_resistor_short first shortened the p-side resistor
alone. ``signoff sim`` of power at tt on the patched copy gave 117.7 uW,
under the 120 uW limit, so the fault was not caught. With both resistors
ten times short, as a value copied to both sides would leave them, power
reads 129.3 uW at tt (faults check of the run behind the README's table)
and the row fails.

9.8 Amplifier gain in equation (7)
----------------------------------

The model took the measured gain a_dm, the differential output over the
differential input, as the A_d of equation (7) and so used a_dm / 2 where
the equation has A_d / 2. In a hold run with a unit charge injected at the
gates, the half circuit's gate capacitance at 1 kHz was 69.2 pF at tt, and
a test charge of 1 fC a side in the middle of a hold phase gave 69.0 pF
(hand runs on the extracted core, commit 9542eea). Equation (7) gives
67.1 pF with a_dm in place of A_d / 2 and 50.2 pF with a_dm / 2, so the
model now reads a_dm as the gain from a gate's X to its own Y. At ss_hot
the same test charge gave 88.4 pF against 89.2 pF from the equation.

9.9 Injection from the rig and the check of equation (7)
--------------------------------------------------------

The injection runs held their inputs on dp and dn through the hold, with
no steering and no next cell, and read the first hold after an operating
point. They now run the two-cell rig: A samples +4, -4, +2, -2 and 0 uA in
periods 5 to 9, Miller on and then off, and each hold phase of the clocked,
periodic state is read. The Miller-on hold of +4 and -4 uA runs at the
tight setting of atten (section 5.8). The Miller-off steps give dq, both
runs give the common-mode steps, and the bench fails where the Miller-on
step that the model predicts departs from the measured one by more than a
factor of two.

With the outputs coupled to X (section 4.8) the measured Miller-on step at
tt was -0.35 uV against -5.3 uV from equation (7), a factor of 15. The
charge that the drain step put on X was about 1.8 aC a side, and X, a
virtual ground, moves the gates by K_X / C_M of a charge there, about 100
times as much as a charge on the gates. With the outputs shielded, the
four corners gave the figures below (``signoff sim`` of the model bench at
every corner on commit 01a6486, extracted core). Full-scale steps are half
the difference of the differential gate steps at +4 and -4 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Miller-off step (uV)
     - -412.1
     - -393.0
     - -468.4
     - -481.2
   * - Miller-on step, measured (uV)
     - -3.03
     - -2.45
     - -10.46
     - -9.94
   * - equation (7) (uV)
     - -5.18
     - -4.24
     - -5.18
     - -8.82
   * - equation (7) over measured
     - 1.71
     - 1.73
     - 0.496
     - 0.887
   * - amplifier input shift in hold (uV)
     - -0.15
     - -0.36
     - -8.20
     - -3.27
   * - model, with the shift (uV)
     - -5.36
     - -4.65
     - -14.49
     - -12.69
   * - model over measured
     - 1.77
     - 1.90
     - 1.39
     - 1.28

At ss_hot equation (7) alone gave half the measured step. Waveforms of the
Miller-on hold at ss_hot (hand run of the model's injection deck, tight
setting) showed X settling 7.5 uV below -Y / a_dm at +4 uA and 8.9 uV above
it at -4 uA, while a test charge in the same hold gave the gain of the AC
run (Y / X of 1438 against 1485) and C_M of 88.4 pF. The amplifier's input
thus shifts in hold with the signal, which equation (7) takes as zero. The
same charge balance with Y = -a_dm (X - dv_x) moves the gates by
K_X dv_x / C_M, K_X = a_dm (C3 - (a_dm C3 - C1) Co2 / (C1 + Co1 + (1 + a_dm)
Co2)), about 1.1 dv_x. The bench measures dv_x on X and Y in the same hold
phases, and the model adds that term with Miller on. The remaining gap at
tt and ss_cold is the 7 aF that still couples dp and the outputs to X. The
shift's cause inside the amplifier has not been found, and ss_cold stands
within 5 % of the check's bound. The model no longer adds the shift, and
section 9.13 replaces this check.

9.10 Tracking and the sine spectrum (withdrawn)
-----------------------------------------------

This note read the transistor sine's lag at S1's opening (28.9 ns at tt)
against the step's time constant (37.8 ns) and put the model's 3.3 dB
excess of H3 at tt down to a time constant 24 % too long. The Miller-on cell
samples when S3 opens, and in hold its loop restores the charge that S3
froze on X, so the held output lags the input by 38.1 ns from S3's opening,
within 1 % of the step's time constant. The reading was wrong, and section
9.12 replaces it.

9.11 Gain against the transistors
---------------------------------

The model's gain is 0.99904 at tt and the transistors' 0.99831 over the
same 17 levels (model.gain_diff 0.00073, model bench on commit 01a6486). The
rig's input source has 50 MOhm in parallel, which takes
1 / (gm_eff 50 MOhm), 0.064 %, of the input away from a diode-connected cell
at 31 uS, and the model has no input source. The agreement row compares
deviations from each one's own line, so the gain difference does not enter
it. An ideal straight line scores 0.33 nA on that row against the model's
0.20 nA at tt.

9.12 Sampling instant and the third harmonic
--------------------------------------------

The model's window now runs from S1 closing to S3 opening. The injection
run measures both instants in the rig at every corner: S1 closes 17.6 to
30.7 ns after the rising edge and S3 opens 2.9 to 5.2 ns after the falling
edge, so the window is 474.5 ns at ss_hot and 485.1 ns at tt. The move did
not change the model's third harmonic (-73.53 dBc at tt and -68.05 dBc at
ss_hot, 64 samples of 31 cycles), because a first-order tracker distorts by
its signal-dependent lag wherever the sample is taken. The transistors give
-76.77 and -69.19 dBc (``make sine`` on commit 8d6d225), so the gap is
3.24 dB at tt and 1.14 dB at ss_hot.

The lag testbench (benches/lag.sp, ``make lag`` on commit cf64f4f,
extracted core, reproduced at tt on 85d8bc8) runs an AC analysis while
sampling at three levels and reads, at 484.375 kHz, the lag of
V_G - (1 + Co1/C1) V_X, the value that hold keeps. At tt the difference of
the two sides lags by 37.77 ns, but each side's lag moves with its own
current as 37.77 - 0.478 x + 0.0117 x^2 ns (x in uA), where the model's
C_G / gm_eff(i) gives 36.49 - 0.253 x + 0.0175 x^2 ns. The gate alone lags
by 28.5 ns, and the rest comes from X, which a gate's gm does not set. With
the model's gm polynomials replaced by C_G over the transistors' side lag,
its third harmonic moves to -76.12 dBc at tt and -69.20 dBc at ss_hot,
within 0.65 dB of the transistors (hand runs of kh_model_tb on the model
bench's parameter files of commit cf64f4f). The remaining gap at tt is
therefore the shape of the tracking lag over the level, which
tau(i) = C_G / gm_eff(i) does not carry. A time constant taken per side from
the lag testbench would close it, and is a change of the model's form that
is left for its own review.

9.13 Miller-on step and equation (7)
------------------------------------

The model now takes the Miller-on differential gate step at +-4 uA,
measured in the rig at the tight setting, as the line through those two
points, and no longer adds the amplifier's input shift through K_X / C_M,
whose dv_x came from the same hold phases. Equation (7) alone is printed
against the measured step at every corner (model bench on commit cf64f4f,
extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_lv_cold
   * - Miller-off step (uV)
     - -412.1
     - -393.0
     - -468.4
     - -481.2
     - -331.8
   * - Miller-on step, measured (uV)
     - -3.03
     - -2.45
     - -10.46
     - -9.94
     - -2.36
   * - equation (7) (uV)
     - -5.18
     - -4.24
     - -5.18
     - -8.82
     - -3.95
   * - equation (7) over measured
     - 1.71
     - 1.73
     - 0.50
     - 0.89
     - 1.67
   * - amplifier input shift in hold (uV)
     - -0.15
     - -0.36
     - -8.20
     - -3.27
     - -0.58

At ss_hot the equation gives half the measured step, outside the factor of
two, and the bench prints the miss. Waveforms of the Miller-on hold at
ss_hot (hand run of the injection deck with the gates, X and Y saved, tight
setting, netlists of commit 8d6d225, extracted core) show the amplifier's
input settling 7.5 uV below -Y / a_dm at +4 uA and 8.8 uV above it at
-4 uA by 400 ns after the clock falls, and staying there to the end of
hold. The shift is a settled step that grows
with the signal, not a drift, and equation (7), which takes the amplifier's
input as a virtual ground, does not contain it. The model's attenuation from
its own parameters is 83.4 at tt, against 73.1 in the atten testbench.

9.14 Common-mode tail in hold
-----------------------------

A drift during hold is read as the difference of the gate steps 400 ns and
500 ns after the clock falls. A first reading halfway through the hold
(250 ns) fell on the kick that the input's steering gives A's gates when the
next level is set, and on the differential loop's settling, which lasts to
about 400 ns at ss_hot (same waveforms as section 9.13). Over the last
100 ns the differential step moves by 0.2 uV at most, but the gates' common
mode keeps moving. S1's
opening lifts it by about 7 mV, and the CMFB loop brings it back through C3
with a tail whose time constant is roughly 120 to 200 ns and which is still moving at the end of hold
(1.2 mV at 250 ns and 0.32 mV at 500 ns at ss_hot, +4 uA). Through
gm_p - gm_n that tail moves the held current at full scale by -1.78 nA/us at
tt, -0.80 at ss_cold, -2.36 at ss_hot, -4.76 at ff_hot and -2.26 at
fs_lv_cold over the last 100 ns (model bench, commit cf64f4f). Over the
rig's hold of about 496 ns that is 0.4 to 2.5 nA at the worst level, above
0.1 nA at every corner, so the model carries the rate and a hold longer
than the rig's moves its output by it. The tail decays, so a linear rate
overstates the movement of a much longer hold: at ss_hot the common mode
left at the end of hold, about 0.3 mV, is worth at most 0.45 nA through the
gm difference at full scale.

9.15 Checks of the model that can fail
--------------------------------------

The agreement row could not fail, since an ideal straight line scored
0.33 nA against a bound of 2 nA. The bench now prints model.agree_ratio,
the agreement over the ideal line's score at the same 17 levels, which a
project row holds at 0.8 or less at tt. It reads 0.614 (0.2041 over
0.3324 nA). The tests give a straight line a ratio of 1 and a model with
its deviations negated a ratio of 2, and both fail the bound. No planted
fault moved a figure of the model either. The model now prints its own
attenuation, its Miller-off full-scale error over the sum of the magnitudes
of its Miller-on parts, which a project row holds at 10 or more at tt. With
the CMFB sensing Y, S1's common-mode charge stays on the gates, the model's
common-mode part rises to 9.82 nA and its attenuation falls to 1.03
(``signoff sim`` of the model bench at tt on a copy of commit cf64f4f
patched with cmfb_senses_y), so a second entry of that fault is aimed at the
row. Its agreement improves to 0.114 nA with the fault, because the model
then follows the faulty circuit, which the agreement row cannot tell apart.

9.16 Simulator error of the model's checks
------------------------------------------

Both new rows rest on small figures, so the model bench at tt was run again
with the Miller-on hold of the injection run at reltol 1e-5 and vntol 1e-10
and the transistor sweep at reltol 1e-4, ten times tighter than in CI, and
its Tcl was replayed on those tables (hand runs of the two decks of the model
bench's run folder, commit cf64f4f, extracted core). The Miller-on step moved
from -3.026 to -2.976 uV, the model's attenuation from 83.39 to 83.78 and the
drift not at all, so that row is resolved. The agreement ratio moved from
0.614 to 0.742. The model's agreement changed little (0.204 to 0.214 nA),
but the transistors' own worst deviation at tt fell from 0.332 to 0.288 nA,
about 0.045 nA of which is simulator error at the default reltol of the lin
sweep (section 5.5). The row holds at both settings, with 7 % to spare at
the tighter one. Running the model bench's sweep at the tighter setting
would add about 3 minutes to the bench at tt and to its planted fault,
which the 30 minutes of CI do not leave.

With the phase generator of section 2.8 the CI run of commit c232007 reads
the ratio at 0.794, because the transistors' worst deviation at tt falls to
0.241 nA at the sweep's default reltol. The same sweep deck at reltol 1e-4
and 1e-5 gives 0.324 and 0.325 nA, and with the bench's Tcl replayed on
those tables the agreement reads 0.212 and 0.219 nA and the ratio 0.654 and
0.674 (hand runs in a copy of CI's model run folder at tt, extracted core).
At the default setting the sweep's error now lowers the transistors' score,
so the row's figure in CI lies above its converged value.
