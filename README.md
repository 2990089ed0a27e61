<!-- ----------------------------------------------------------------------
     README.md  kernelhold switched-current track-and-hold
     ---------------------------------------------------------------------- -->

# kernelhold

kernelhold is a fully differential switched-current track-and-hold for the
current-mode pipelined ADC of a sensor-interface chip, on SKY130 (1.62 to
1.98 V, -40 to 125 C). It samples a differential current of +-4 uA on a
10 uA bias per side at 1 MS/s. A cascoded nfet_01v8_lvt memory transistor on
each side is diode-connected while it samples and keeps its gate voltage while
it holds, and the difference from its source current leaves through the
output switch into the next cell.

The sampling switch's charge is attenuated by differential Miller effect. A
fully differential folded-cascode amplifier sits between C1 (gate to X) and C3
(gate to Y). While sampling, the early switch S3 shorts X to Y, so the
amplifier is a follower at its common-mode level. S3 opens first, at common
mode, and S1 opens next, so the differential part of S1's charge meets the
gate capacitance multiplied by the amplifier's gain. The amplifier's CMFB
senses X, so in hold it keeps the gates' common mode and S1's common-mode
charge ends on C3. Half-size dummies on X, driven by phe_b, take back S3's
charge. The static pin men turns the Miller effect off (S3 stays closed).

The memory core (kh_core) is drawn in Magic and every row is judged with its
extraction inside the whole cell. The other four leaves (kh_src, kh_ota,
kh_bias, kh_phase) are still xschem netlists with junction areas, so
signoff's label "met on the schematic" is true of them, while its notes and
each deck's cells show kh_core extracted. The nets between the blocks (dp
and dn from kh_src, xp, xn, yp and yn to kh_ota, the four clocks from
kh_phase and the bias nets from kh_bias) are ideal wires in
spice/kh_cell.spice until the whole cell is drawn. Section 2.1 gives the
attenuation's margin to coupling on them.

## 1. Block diagram

The cell is drawn below. Every testbench loads it with a second identical
cell.

```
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
```

## 2. Results

The table gives every row of the specification at every corner where it
runs, from the whole of `bash .ci/run` on commit c232007 in a fresh clone.
Every transistor-level figure is from the extracted core inside two whole
cells, the other blocks being xschem netlists. The pm and noise figures are
static analyses of one cell loaded by a replica (benches/static.spice):
their switch gates are ideal DC levels, and a 1 TH inductor closes X to Y
for the operating point only. Every other figure is taken inside two whole
cells. The model rows come from the model bench in the same run. The noise
figure is an estimate from .noise and kT/C, not a periodic noise analysis.
The datasheet (doc/datasheet.rst) gives the same figures with the timing,
the attenuation's parts, the noise parts, the model's parameters, the sine
spectra and the plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_lv_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Signal-dependent error (nA) | 6 max | 0.24 | 0.49 | 1.05 | 0.69 | 1.36 | lin | extracted core |
| Injection attenuation, gate steps times gm | 10 min | 74.4 (see 2.1) |  |  |  |  | atten | extracted core |
| Acquisition in operation, from S1 closing (ns) | 350 max | 239.3 | 267.6 | 316.4 | 217.5 | 281.3 | acq | extracted core |
| The same, kh_core configuration (ns) | 350 max | 239.3 | 267.6 | 316.4 | 217.5 |  | acq | extracted core |
| Acquisition from the clock edge (ns) | printed | 260.8 | 303.3 | 356.0 | 233.6 | 306.9 | acq | extracted core |
| Current gain | 0.995 to 1.005 | 0.9984 | 0.9979 | 0.9971 | 0.9978 | 0.9953 | lin | extracted core |
| Gain with mismatch, mean -+ 3 sigma of 8 samples | 0.995 to 1.005 |  |  |  |  | 0.9937 to 0.9969 (unmet, pending) | lin | extracted core |
| Gain for a 10-bit stage, stretch of the project | 0.9987 to 1.0013 | 0.9984 | 0.9979 | 0.9971 | 0.9978 | 0.9953 | lin | extracted core |
| Hold phase margin (deg) | 55 min | 78.9 | 76.9 | 80.3 | 81.2 | 78.0 | pm | extracted core, static |
| CMFB phase margin (deg) | 55 min | 86.1 | 86.6 | 85.8 | 85.9 | 84.8 | pm | extracted core, static |
| Sampling phase margin (deg) | 45 min | 82.0 | 79.1 | 82.9 | 84.4 | 80.0 | pm | extracted core, static |
| Held-current noise, estimate (nA rms) | 5 max | 7.15 (unmet, out of reach) |  |  |  |  | noise | extracted core, static |
| Supply power (uW) | 120 max | 93.4 |  |  |  |  | power | extracted core |
| Two-cell function from a ramp (nA) | 80 max | 11.5 | 14.7 | 22.1 | 15.9 | 37.5 | func | extracted core |
| Offset sigma, stretch (nA) | 40 max | 0.61 (20 samples, mean -0.05) |  |  |  |  | offset | extracted core |
| Model agreement (nA) | 2 max | 0.19 (ideal line 0.24) |  |  |  |  | model | model and extracted core |
| Model agreement over the ideal line, project row | 0.8 max | 0.79 |  |  |  |  | model | model and extracted core |
| Model attenuation, project row at tt | 10 min | 91.9 | 24.8 | 34.4 | 15.6 | 23.4 | model | model |
| Model SFDR, stretch (dB) | 62 min | 73.43 | 74.20 | 67.96 | 69.00 | 72.22 | model | model |
| Phase generator net beyond a rail, project row (V) | 0.3 max | 0.049 | 0.066 | 0.040 | 0.040 | 0.075 | phase | extracted core |
| Phase generator gate-source voltage, project row (V) | 2.0 max, 2.03 at ff_hot | 1.849 | 1.686 | 1.660 | 2.020 | 1.685 | phase | extracted core |

The project's own rows on the phase generator hold at every corner in the
same run, read in the two-cell rig with the extracted core, among them the
two on the generators' nets and devices against the rails (the last two
rows above). kh_core passes
DRC and LVS, and all five fault entries are caught: the layout's C2
columns on the p side's nets (LVS), the CMFB sensing Y (atten, and the
model's attenuation, which falls to 1.03), the source resistors ten times
short (power) and the early switches driven from the end of the delay chain
(phase_early).

Noise stays open after three recorded attempts (8.45, 7.43 and 7.06 nA),
and with C1 and Co1 measured in the bench's own run it reads 7.15 nA. The
lock marks it out of reach, signoff reads the three records in doc/records,
and the design notes (section 6) give the analysis. The gain with mismatch
at fs_lv_cold reads 0.99373 against 0.995, because the source's lvt
cascode keeps only 0.104 V against its saturation voltage there and vbpc
does not track it. It stays pending until the cascode bias does. The
crossed corners and five mismatch samples are recorded in the design
notes, section 7, on the netlists of their time.

### 2.1 Injection attenuation

The Miller-on error is a fraction of a microvolt, so the atten bench runs
the Miller-on hold at reltol 1e-4, vntol 1e-9, abstol 1e-15 and chgtol
1e-18 with a 1 ns step cap, from the start of the sampling phase of +4 uA to
the end of the hold of -4 uA. `make atten-pair` runs it beside a copy with
reltol and vntol ten times tighter: on commit 9542eea every part of E_on
agrees within 0.4 % and ratio_held reads 73.080 and 73.081. The row counts
E_on as the sum of its parts' magnitudes (S3's and S1's common-mode steps
through gm_p - gm_n, and the differential step), so parts that cancel at
one corner cannot inflate it. The signed sum gives a ratio of about 114.

X is a virtual ground in hold, so coupling from an output to X counts. With
0.25 fF from each output to its own side's X the ratio reads 20.98, and
with 0.25 fF to the other side's X 15.69 (`make atten-coupling` with the
netlists of commit cf64f4f, extracted core), both above 10.

### 2.2 Model

The model tracks the input on each side from S1 closing to S3 opening, the
instant at which the Miller-on cell samples, with a time constant that
follows the side's current. Both instants are measured in the two-cell rig
at every corner. In hold it adds the Miller-on gate step that the rig
measures at +-4 uA, the Miller-off charge and the common-mode steps, and
the drift of the held current over the last 100 ns of the rig's hold,
which the CMFB loop's common-mode tail sets (0.8 to 4.6 nA/us at full
scale). Equation (7) alone is printed against the measured Miller-on step,
and at ss_hot it gives half of it. At tt the model's deviations agree with
the transistors' within 0.19 nA, 0.79 of an ideal straight line's score
(0.65 and 0.67 with the transistor sweep at reltol 1e-4 and 1e-5, design
notes, section 9.16), and its own attenuation is 91.9. Its third harmonic near Nyquist lies
3.2 dB above the transistors' at tt and 1.3 dB at ss_hot (the model of the
same run against `make sine` on commit fdf51df, extracted core), which the
shape of each side's tracking lag over the level explains (datasheet,
section 7).

## 3. Use

Two commands cover a fresh machine. The first runs the main job, two cells
sampling and holding at tt, and prints each input against the held current.
The second builds the model and runs the measurement and model tests.

```
make demo
make test
```

`make signoff` runs the whole sign-off, as CI does (`bash .ci/run`).
`make model` builds the Verilator model, its sweep and sine testbench and
the two-cell chain of the module with real ports into build/model, `make
layout` draws the core into build/layout, and `make layout-png` redraws its
picture in doc/ (it needs Debian's xvfb and netpbm). After a sign-off,
`make sine` runs the 64-point transistor sine at tt and ss_hot and `make
lag` the tracking lag at the sine's frequency at the same corners, `make
model-params` copies the model's parameter file of each corner into
model/params, and `make plots` and `make datasheet` redraw the datasheet's
plots (Debian's gnuplot-nox) and tables from the run. `make atten-pair`,
`make atten-coupling`, `make crossings` and `make mismatch` run the longer
checks outside CI, whose figures the design notes record.

The whole of `bash .ci/run` on commit c232007, in a fresh clone with an
empty HOME, planted faults included, took 6.4 minutes of wall time on this
machine's 8 cores, within the 30 minutes that the plan sets. Its CPU time
was not recorded. The two configurations run side by side. The rows of
kernelhold took 3.8 minutes and its planted faults 2.1 more. An earlier
run of the same benches on commit 0250337 took 29.8 minutes of wall time
and 154 minutes of CPU time on this machine. lin,
func and acq run at ngspice's default reltol with a step cap, the offset
and atten testbenches ramp the supply in 0.5 us (design notes, section 5.5),
and atten and the model's injection run the Miller-on hold at the tight
setting of section 2.1.

The project needs `signoff`, the sign-off command on this machine (see
`signoff help`), with ngspice 45, xschem, Magic, Netgen, KLayout, Verilator 5
with g++, and tclsh 8.6 with tcllib, and the SKY130 PDK under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list (`signoff/pending`), which CI
prints.

## 4. Repository

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: kh_core, kh_src, kh_ota, kh_bias, kh_phase |
| spice/ | kh_cell.spice, the whole cell |
| layout/ | kh_core.tcl, the Magic script of the core, and its picture script |
| benches/ | ngspice testbenches, the two-cell rig, the replica load and the model's block runs |
| model/ | the real-number SystemVerilog model, its module with real ports (kh_cell_real), their Verilator testbenches, and params/ with one parameter file a corner |
| tcl/ | measurements (best fit, crossings, power-up, loop gain, noise sum, spectrum, sine fit), the model bench, the post scripts and the datasheet's plot and table scripts |
| tests/ | tcltest suites, their inputs in tests/cases/, the planted-fault patches in tests/faults/ |
| signoff/ | both configurations, the locked limits, the pending list, and extra/ for the crossings, mismatch, attenuation and sine runs |
| doc/ | datasheet with its plots and generated tables, design review, design notes, and records/ with the noise row's three recorded attempts |
