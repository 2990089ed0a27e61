.. ----------------------------------------------------------------------------
.. datasheet.rst  kernelhold track-and-hold datasheet
.. ----------------------------------------------------------------------------

===================================================
kernelhold: switched-current track-and-hold, SKY130
===================================================

1. Description
==============

kernelhold is a fully differential switched-current track-and-hold for the
stages of a current-mode pipelined ADC. It samples a differential current of
+-4 uA on a bias of 10 uA per side at 1 MS/s and delivers it, held, into the
next identical cell. The cell runs from 1.62 to 1.98 V over -40 to 125 C on
SKY130 and takes 93.4 uW at 1.8 V and 27 C.

Each side has a cascoded nfet_01v8_lvt memory transistor over a res_high_po
source resistor, fed by a cascoded pfet_01v8 source of 10 uA. While the cell
samples, the memory transistor is diode-connected through the sampling
switch S1 and takes the source current plus the input. While it holds, S1
is open, the gate keeps its voltage, and the difference between the memory
current and the source current leaves through the output switch. One side's
output is minus its input, so the sides are crossed between cells for a
gain of +1.

The charge of S1 is attenuated by differential Miller effect, the technique
of C.-Y. Wu, C. Cheng and J.-J. Cho, "Precise CMOS current sample/hold
circuits using differential clock feedthrough attenuation techniques"
(IEEE J. Solid-State Circuits, vol. 30, no. 1, 1995). Each gate (G) has C1
to the input of a fully differential folded-cascode amplifier (X) and C3 to
its output (Y). While sampling, the early switch S3 shorts X to Y. S3 opens
first, at common mode, and S1 next, so the differential part of S1's charge
meets the gate capacitance multiplied by the amplifier's gain. The
amplifier's CMFB senses X, so in hold S1's common-mode charge ends on C3
and not on the gates. Dummies on X, driven by phe_b, take back the charge of
S3. With the static pin men low, S3 stays closed and the cell is a plain
memory cell.

The memory core (kh_core) is drawn in Magic, and every figure of the
transistor-level rows is taken with its extraction inside the whole cell.
A real-number SystemVerilog model of the cell, with its parameters taken
from block runs at the same corner, carries the long linearity sweep and a
sine spectrum.

The block diagram shows one cell.

::

           iref 1 uA          clk  men
              |                |    |
         +---------+      +----------+
         | kh_bias |      | kh_phase |---- phs_b, phe, phe_b, phh_b
         +---------+      +----------+
            | vbp vbpc vnc vcm ibn
    +-------+------------------------------------+
    |      kh_src  pfet_01v8 + lvt cascode        |
    |         dp                      dn          |
 inp o--------+                       +-------o inn
    |  kh_core (drawn)                            |
    |   T1, T2 nfet_01v8_lvt + cascode            |
    |   S1 dp-gp, S2 dn-gn (pfet_01v8_lvt)        |
    |   C1 gp-xp, C3 gp-yp, C2 gn-xn, C4 gn-yn    |
    |   S3 xp-yp, S4 xn-yn, dummies on X (phe_b)  |
    |   Sout dp-outp, dn-outn                     |--o outp, outn
    +-------+-----------------------+-------------+
            | xp xn                 | yp yn
         +---------------------------------+
         | kh_ota  folded cascode          |
         | CMFB senses X, drives Y         |
         +---------------------------------+

2. Pins
=======

The pins of kh_cell are listed below. Currents are positive into the pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - 1 uA reference current, pushed into the cell
   * - clk
     - input
     - 1 MHz, 50 %, high while the cell samples
   * - men
     - static input
     - Miller enable, high for Miller on. It is set before power-up and not
       switched while the cell runs
   * - inp, inn
     - analog input
     - input current nodes (the memory drains dp, dn), +-2 uA each around the
       10 uA bias
   * - outp, outn
     - analog output
     - held current during hold, through the output switches, into the next
       cell's inn, inp

3. Operating conditions
=======================

The cell is specified under the following conditions. The figures of
section 4 hold at the five corners named there.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Reference current
     - 1 uA
   * - Clock
     - 1 MHz, 50 % duty cycle, edges of 1 ns, the edge of every run
   * - Input
     - +-4 uA differential, from a source of 50 MOhm or more, steered between
       cells as a previous cell's output switch does
   * - Load
     - a second identical cell

Much slower clock edges fail, because the receiving cell's S1 then opens
after the delivering cell's output switch has opened.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C),
ss_hot (1.62 V, 125 C, high R and C), ff_hot (1.98 V, 125 C, low R and C)
and fs_lv_cold (fast PMOS, slow NMOS, 1.62 V, -40 C, high R and C), where
the source's cascode has the least margin and the gain spreads most with
mismatch.

4. Electrical characteristics
=============================

Every transistor-level figure is taken with the extracted kh_core inside
two whole cells, the other blocks being xschem netlists with junction areas.
The nets between the blocks (dp, dn, xp, xn, yp, yn, the clocks and the
bias nets) are ideal wires until the whole cell is drawn. The run is the
whole of ``bash .ci/run`` on commit c232007, planted faults included. Four
of the five leaves are schematics, so the signoff report
labels the rows of the kernelhold configuration "met on the schematic",
while its notes and each deck's cells show kh_core taken from its
extraction. The kh_core configuration labels the same acq figures "layout".
The pm and noise figures come from a static analysis of one cell with ideal
DC levels on the switch gates and a 1 TH inductor that closes X to Y for
the operating point only. Model rows come from the model bench of the same
run.

.. include:: characteristics.rst

The noise figure is an estimate from .noise and kT/C (section 6), not a
periodic noise analysis, and it misses its limit (section 9).

The attenuation counts the injected charge at full scale, as each gate's
step from the end of sampling to the end of hold times its side's gm. The
held current also carries the output-conductance error of the drain step
between sampling and hold, which the Miller loop does not attenuate and the
gain row includes, so the ratio of the whole held-current errors is far
smaller. With Miller on, the error is a fraction of a microvolt of gate
voltage, so that hold runs at a tight setting (reltol 1e-4, vntol 1e-9,
abstol 1e-15, chgtol 1e-18, 1 ns step cap), which a tenfold tighter reltol
and vntol reproduce within 0.4 % in every part (``make atten-pair`` on
commit 9542eea). The row counts the Miller-on error as the sum of its parts'
magnitudes, because the parts partly cancel.

.. include:: attenuation.rst

X is a virtual ground in hold, so a small coupling from an output to X moves
the Miller-on error. With 0.25 fF from each output to its own side's X the
ratio reads 20.98, and with 0.25 fF to the other side's X 15.69 (``make
atten-coupling`` with the netlists of commit cf64f4f, extracted core),
against 73.1 without on the same netlists. Both hold the limit of 10, and
the whole cell's layout keeps X apart from the outputs, drains, inputs and
clocks.

The held-current error against input at every corner is plotted below. Each
curve is the corner's deviation from its own best-fit line.

.. image:: held_error.png

Acquisition is measured as in operation: the cell held -4 uA and samples
+4 uA, timed from the instant S1 closes, which is 16 to 40 ns after the
clock edge. It is plotted below at every corner, as the distance of the
memory current from its value at the end of a 2 us sampling phase.

.. image:: acquisition.png

5. Timing
=========

The cell samples while clk is high. The events below are timed from the
clock edges of one cell. The receiving cell takes the inverted clock, so its
S1 opens before the delivering cell's output switch opens, and the
delivering cell's output switch closes only after the previous cell's has
opened.

.. include:: timing.rst

The phase generator holds its own rows at every corner, read in the
two-cell rig with the extracted core: phe_b within 0.2 ns of phe, both
handover margins at least 2 ns, a sampling window of at least 450 ns, and
S3 open at least 1 ns before S1 starts to open. Every net of the generators
in both cells stays within 0.3 V of the rails, and every gate-source voltage
of their devices within 1.95 V, or the supply where that is higher, plus
50 mV. Each delay is an L 1 device charging a MIM capacitor, so no switching
channel drives its net beyond a rail.

6. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the held-current noise is an estimate from .noise and kT/C.
The frozen part is the noise of the sampling network on
V_G - (1 + Co1/C1) V_X, which holds the charge that S3 freezes on X,
integrated and multiplied by gm_eff. C1 and Co1 are measured by AC
injection in the same run. The hold
part is the amplifier loop's noise on the gates in hold. The direct part is
the output noise of the holding cell through the next cell's sampling pole.
The next cell samples all three, so the estimate counts all three.

.. include:: noise_parts.rst

The spectra of the three parts are plotted below.

.. image:: noise.png

7. Model
========

model/kh_model.sv is a real-number SystemVerilog model of the cell for the
chip's simulations in Verilator (class kh_cell in package kh_model).
``track(i_in, dt)`` follows the input over the sampling window, which runs
from S1 closing to S3 opening because the Miller-on cell samples when S3
opens, each side with its own time constant C_G / gm_eff at its present
current. ``hold()`` returns the held current in nA at the instant the next
cell reads it, and ``held_at(t)`` the same after a hold of t ns from S3
opening. The hold adds the differential gate step, the common-mode term
(gm_p - gm_n) dv_cm and the held gain of the drain resistance. With Miller
off the differential step is gm_eff dq / (2 C_off). With Miller on it is the
step that the two-cell rig measures at +-4 uA, taken as the line through
those two points. The held current then drifts at the rate that the rig
measures over the last 100 ns of its hold, so a hold longer than the rig's
moves it.

Equation (7) of Bernal, Cousineau and Lescure, "A Fully Differential CMOS
Current Memory Cell for Space-Embedded Analog-to-Digital Converters" (IEEE
Trans. Instrumentation and Measurement, section IV.B), gives the Miller-on
hold capacitance C_M, which the bench prints against the measured step at
every corner. The journal has withdrawn that article, so the project cites
the technique to Wu, Cheng and Cho (section 1). The equation's A_d / 2 is
taken as the measured gain from a gate's X to its own Y, which a hold run's
gate capacitance at 1 kHz confirms (design notes, section 9.8).

model/kh_cell_real.sv wraps the class in a module with real ports for a
chip's simulation.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - high while the cell samples
   * - men
     - input
     - Miller enable, read at each hold
   * - i_in
     - input, real
     - differential input current (A)
   * - i_out
     - output, real
     - held current from S3 opening after the falling edge of clk until S1
       closes after the rising edge, following the drift while it holds,
       and 0 otherwise (A)
   * - PARAMS
     - parameter
     - path of the corner's parameter file

``make model-params`` copies the parameter file of each corner from the
sign-off run into model/params, and each file names the run and commit it
came from. A testbench chains two modules, A on clk and B on the inverted
clock, and checks B against the class fed A's held output and against A's
sample within the cell's budget (``make test``).

The model bench (tcl/model.tcl) makes the parameters at each corner from
block runs of the cell's own netlists: gm of each side from a DC sweep while
sampling, C_G from a -4 to +4 uA step's time constant, the held gain from a
DC sweep in hold with the gates forced to their sampled voltages, C1, C3,
Cg, Co1 and Co2 from AC injection at the gates, X and Y in hold, and the
amplifier gain from an AC run in hold. The two-cell rig in its periodic
state gives the instants of S1 closing and S3 opening, S1's charge dq with
Miller off, the Miller-on steps at +-4 uA at the tight setting of the
attenuation row, the common-mode gate steps, and the drift between 400 and
500 ns after the clock falls. The fitted values follow.

.. include:: model_parameters.rst

Equation (7) alone lands within a factor of two of the measured Miller-on
step at every corner but ss_hot, where it gives 0.520 of it. There the
amplifier's input settles about 8 uV from its virtual ground in hold, in
proportion to the signal, which the equation takes as zero (design notes,
section 9.13). The model carries the measured step, so this miss does not
enter its output.

The drift comes from the CMFB loop. S1's opening lifts the gates' common
mode by several millivolts, and the loop returns it through C3 with a tail
that is still moving when the rig reads the held current, so gm_p - gm_n
turns it into a drift of the held current that grows with the signal. The
full-scale rates of the parameter table are taken over the last 100 ns of
the rig's hold. The tail decays, so a linear rate overstates the movement
of a much longer hold, such as a pipeline stage's: the common mode left at
the end of the rig's hold is worth at most 0.45 nA at full scale at ss_hot
(design notes, section 9.14).

The model then runs 1025 levels from -4 to +4 uA and a 4096-point coherent
full-scale sine of 489.99 kHz at 1 MS/s. At tt the bench also runs its own
17-level transistor sweep, as the lin testbench does, and compares the two
sets of deviations from their best-fit lines point by point (model
agreement in section 4). At tt the model agrees within 0.19 nA, where an
ideal straight line scores 0.24 nA, a ratio of 0.79, which a row of the
project holds at 0.8 or less. That figure rests on the transistor sweep at
ngspice's default reltol. With the sweep at reltol 1e-4 and 1e-5 the
transistors' own worst deviation reads 0.324 and 0.325 nA, and the ratio
0.654 and 0.674 (hand runs of the sweep deck of the model bench's run
folder at tt, with the bench's Tcl replayed on their tables, commit
c232007, extracted core). Its gain is 0.00068 above the transistors', most
of which is the 50 MOhm of the testbench's input source, 0.064 % of the
input at 31 uS, which the model does not have. The model's own
attenuation, its Miller-off full-scale error over the sum of the
magnitudes of its Miller-on parts, is 91.9 at tt, and a row of the project
holds it at 10 or more, so that a circuit slip in the CMFB moves a figure
of the model.

The model's spectrum is compared below with the transistors' at the same
frequency and length.

.. include:: sine.rst

The transistor sine is ``make sine`` on commit fdf51df, whose circuits are
those of the run of section 4. Its largest spur is the third harmonic at
both corners, and its H2 lies below what the transient resolves (about
-110 dBc). The model's third harmonic lies 3.18 dB above the transistors'
at tt and 1.26 dB at ss_hot, against an aim of 2 dB. The lag testbench
(``make lag`` on commit cf64f4f, extracted core) shows why. The value that hold keeps, V_G - (1 + Co1/C1) V_X,
lags the input at 484 kHz by 37.77 ns at tt, as the model's step time
constant does, but each side's lag moves with its current as
37.77 - 0.478 x + 0.0117 x^2 ns (x in uA), where C_G / gm_eff gives
36.49 - 0.253 x + 0.0175 x^2 ns. About a quarter of the lag comes from X,
which the gate's gm does not set. With each side's time constant taken from
that lag, the model's third harmonic moves to -76.12 dBc at tt and
-69.20 dBc at ss_hot, within 0.65 dB of the transistor sine of commit
8d6d225 (hand runs of the
model on the parameter files of commit cf64f4f, design notes, section 9.12).

The model's 4096-point sine spectrum at tt is plotted below.

.. image:: model_sine.png

8. Layout
=========

The memory core (kh_core) is drawn by one Magic Tcl script,
layout/kh_core.tcl, and measures 79.2 by 80.5 um (6375 um2 in the kh_core
configuration's run of section 4). It holds the memory pair
with its cascodes and split source resistors, the common-centroid C1/C2 and
C3/C4 MIM arrays, S1/S2, S3/S4 with their dummies, and the output switches,
mirrored about a vertical axis with the clocks entering on it. It is
DRC-clean and matches its schematic in the run of section 4. Read from the
extraction, the X-to-Y capacitance is 1.02 fF on the p side and 1.04 fF on
the n side (design notes, section 8), against C1/200 (3.2 fF). The model's
AC fit gives 1.013 fF for the half circuit at tt. X is a virtual ground in
hold, where a charge counts about a hundred times more than on a gate, so
the outputs, whose voltage steps with the signal in hold, are flanked by
vss strips on metal4. They leave 1.7 aF from each output to its X, and
5.7 aF remain from each drain to its X (design notes, section 4.8).

.. image:: kh_core_layout.png

9. Rows not met
===============

The held-current noise estimate misses its limit of 5 nA rms at tt
(section 6). Three recorded attempts took it from 8.45 nA to 7.43 nA (source
and memory resistors of 22 and 24 kOhm) and to 7.06 nA (1 pF on each
amplifier output), and with C1 and Co1 measured in its own run the bench
reads 7.15 nA. The source and memory resistors give about 60 % of the direct
part through the next cell's sampling bandwidth, and acquisition at ss_hot
bounds that bandwidth, so this topology floors near 7 nA. A lower figure
needs a narrower sampling bandwidth late in the sampling phase or a time
constant that tracks the MIM capacitors across corners (design notes,
section 6). The records of the three attempts are in doc/records, each rerun
on its own commit. The lock marks the row out of reach, and it stays on the
pending list with its best figure.

The gain with mismatch at fs_lv_cold misses 0.995. Eight fixed-seed samples
give a mean less three sigma of 0.99373, because the source's
pfet_01v8_lvt cascode keeps only 0.104 V against a saturation voltage of
0.085 V there and vbpc does not track that device. The row stays pending
until the cascode bias follows its own device.

The project's stretch row for a 10-bit pipeline stage, a gain of 0.9987 or
more, is not met at any corner (0.99529 at fs_lv_cold to 0.99836 at
tt), and it gates nothing. The
model's third harmonic at tt lies 3.18 dB above the transistors', outside
the 2 dB that the model aims at, for the reason given in section 7.
Equation (7) misses the measured Miller-on step at ss_hot by a factor of two
(section 7), which the model does not use for its output.
