.. ----------------------------------------------------------------------------
.. design-notes.rst  design failures met while building, with fixes
.. ----------------------------------------------------------------------------

==========================
kernelhold: design notes
==========================

Each note gives a failure met while the first cut was built, its cause and
its fix. Every figure is from the schematic, run with ``signoff sim`` at the
corner named (tt where none is named) on the bench of its section: core for
section 1, phase for section 2, ota for section 3, and the bench named in
section 4. Figures marked CI come from the CI run of ``signoff run`` on
2026-12-20.

1. Memory pair and sources
==========================

1.1 PMOS source bias at ss_cold
-------------------------------

A cascoded pfet_01v8 source over 30 kOhm could not be biased at ss_cold:
vbp needed about 0 V and the cascode gate about -0.2 V. The source device
stays pfet_01v8, its cascode is pfet_01v8_lvt, and the degeneration is
15 kOhm, the most that vbp allows (0.23 V at ss_cold). The cascode gate sits
0.1 V above vbp. An all-lvt source was tried first and gave only 5 to
12 MOhm, because pfet_01v8_lvt has a low output resistance at 0.2 to 0.3 V.

1.2 Acquisition at ss_hot
-------------------------

With 27 kOhm and 0.12 V of overdrive, body effect held gm_eff near
1/(1.2 R), and the sampling time constant at ss_hot was about 56 ns against
45 ns. The memory resistor is now 19.4 kOhm with 8 um wide transistors at
0.07 V of overdrive, so gm_eff is about 35 uS and acquisition takes 322 ns
at ss_hot (limit 350, acq bench, CI). The higher gm raises the noise (section 5).

1.3 Bias mirror drift
---------------------

The reference mirror drifted by 3 % over corners because the sink's drain
voltage moved. A wide-swing cascoded NMOS mirror with matched drain
voltages holds the sources within 0.5 %.

1.4 Bias nets disturbed by the cascode drains
---------------------------------------------

The clock edges on the memory drains reached vnc through the cascode gates,
and vcm through the diode that stacked vnc on top of it. The gate-step
figure read 2.9 fC. vnc and vcm each carry 0.5 pF of MIM decoupling, and vcm
now has its own 1 uA branch instead of sharing the vnc diode.

1.5 Slow settling of vcm after the ramp
---------------------------------------

vcm took about 7 us to settle after the supply ramp, and the common mode of
the held gates drifted with it, by about 1 mV within a hold phase at 4.5 us.
The attenuation testbench read this drift as injection error. With the
separate vcm branch of 1.4, vcm is within 0.2 mV of its final value 2.5 us
after the ramp (a hand run of the atten deck, probing vcm), and the attenuation testbench measures from 6 us on. The
offset testbench reads at 6 us: read at 4 us after a 1 us ramp, two mismatch
samples moved by up to 22 nA, and read at 9 us they moved by 0.1 nA.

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
the new input current ran through the cell into the next one at the moment
the held current is read. The func testbench read errors of 1.5 uA at tt.
The order needs t_d + t_e + 2 ns < t_ho < t_d + t_e + t_no. The hold-end
delay is shorter (L 10 and 5) and t_no longer (L 5), which gives
t_ho - (t_d + t_e) of 3.8 to 6.2 ns and t_d + t_e + t_no - t_ho of 3.8 to
8.6 ns over the four corners. The phase testbench prints both margins.

2.3 Delay spread over corners
-----------------------------

t_e and t_no ran over 10 ns at ss_hot, because long-channel delay is slowest
hot and the spread from ss_hot to ff_hot was 1.7 times. Shorter delay stages
brought them in. Delay devices are lvt, because standard-threshold devices
spread by 2.1 times.

2.4 Leakage at ff_hot
---------------------

The phase generator drew 2.1 uA at ff_hot, 1.4 uA of it static leakage of
short pfets. The logic pfets are L 0.25 and every lvt pfet is L 1 or more,
which brings ff_hot to 0.7 uA.

3. Miller amplifier
===================

3.1 CMFB margin
---------------

The hold load on Y is only about 0.1 pF, and the CMFB's internal poles sat
near its unity-gain frequency (21 deg of margin). A 0.5 pF MIM capacitor on
each output and shorter diode and load devices give 78 deg.

3.2 Noise of the folding sinks
------------------------------

The sinks gave twice the input pair's noise. A larger tail and resistor
degeneration of the sinks, which costs less noise per volt of headroom than
overdrive does, brought the amplifier to 19 nV/rtHz at 1 MHz. In place, in
hold, the input capacitance against the capacitance at X raises it to
24 nV/rtHz, and a wider or longer input pair made this worse.

3.3 Output common mode over corners
-----------------------------------

The tail mirror and the sinks were fed from different references and the
output common mode moved by 25 to 40 mV. vbn now comes from vbp through a
long-L mirror, which holds it within 13 mV of vcm.

3.4 Gain at ss_hot
------------------

The NMOS cascode went into triode at ss_hot because the fold node rose by
0.15 V from cold to hot, and the gain fell to 41 dB. Less drop on the sinks,
a shorter bias device and wider cascodes restore 60 dB. The CMFB tail, which
had shared a high-overdrive finger with the sinks, has its own mirror.

4. Testbenches
==============

4.1 Input node floating between phases
--------------------------------------

With the dump switch on the steering generator's sampling phase, the 50 MOhm
input node floated for about 5 ns at each change of phase and ran into the
switch junctions. The dump switch now closes on A's own hold phase, from a
fourth phase generator, which makes before the switch into A breaks and
breaks after it makes.

4.2 Hold operating point at 125 C
---------------------------------

In the stability testbench the amplifier inputs float in hold, and at the
hot corners the early switches' leakage set them far from vcm. The amplifier
gain read 26 dB at ff_hot. Inductors of 1 TH from Y to X close the early
switches at DC only, so the operating point is the one a hold phase starts
from, and the gain reads 57 dB.

4.3 ngspice control blocks
--------------------------

``compose`` reads "0 -4" as one difference, so negative values are
bracketed. Vectors made with ``let`` stay in the plot of the analysis that
made them, so results carried across analyses are kept in shell variables.
Measurement lines print their own result as "name = value", which signoff
would take as a figure, so they are sent to /dev/null.

4.4 Model bins in hand runs
---------------------------

Decks run by hand without ``set ngbehavior=hsa`` give nf > 1 devices the
wrong model bin (an 18 % current error) or abort on a negative Pclm.
``signoff sim`` sets it, so only hand runs are affected.

4.5 Tolerances and simulation time
----------------------------------

The lin deck at tt was run by hand at four settings, on the netlists of
the first commit. With reltol 1e-4, abstol
1e-13 and chgtol 1e-17 it took 16 minutes and gave a gain of 1.001287. The
default tolerances took 1.3 minutes but gave 0.99995, a gain error of 0.13 %
made by the simulator. reltol 3e-4 alone gave 1.001274 in 2.6 minutes, so
the lin, func, acq and atten testbenches use it. The offset and power
testbenches keep the defaults, since their error scales with the signal,
which is zero or not needed to that accuracy there.

4.6 Seven digits in a measurement
---------------------------------

A ``meas`` result keeps about seven significant digits, 0.1 uV on a gate at
0.8 V, and the Miller-on gate error is below that. The attenuation testbench
therefore measures each gate less its own value before the clock edge.

5. Open
=======

The noise estimate is 8.45 nA against 5 nA at tt (noise bench, CI: frozen
4.8, hold 2.1, direct 6.6 nA), above the architecture's estimate of 5.5 nA, because the
memory and source transconductances had to rise for acquisition and
headroom (1.1 and 1.2).
