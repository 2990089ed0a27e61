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
extraction inside the whole cell.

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
runs, from one `signoff run` of both configurations on commit 4dcf6cb.
Every transistor-level figure is from the extracted core inside two whole
cells (the other blocks are xschem netlists with junction areas). The
report's netlist column reads "schematic" for every row of the kind-models
configuration, while its notes and each deck's cells show kh_core taken from
its extraction. The model rows come from the model bench in the same run.
The noise figure is an estimate from .noise and kT/C, not a periodic noise
analysis. The datasheet (doc/datasheet.rst) gives the same figures with the
timing, the noise parts, the model's parameters and the plots.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Signal-dependent error (nA) | 6 max | 0.38 | 0.49 | 1.03 | 0.92 | lin |
| Injection attenuation, held current | 10 min | 459 (see 2.1) |  |  |  | atten |
| Acquisition (ns) | 350 max | 246.7 | 278.4 | 325.4 | 223.3 | acq |
| Acquisition, analog configuration (ns) | 350 max | 246.7 | 278.4 | 325.4 | 223.3 | acq |
| Current gain | 0.995 to 1.005 | 0.9983 | 0.9980 | 0.9971 | 0.9978 | lin |
| Hold phase margin (deg) | 55 min | 78.9 | 76.9 | 80.3 | 81.2 | pm |
| CMFB phase margin (deg) | 55 min | 86.1 | 86.6 | 85.8 | 85.8 | pm |
| Sampling phase margin (deg) | 45 min | 81.9 | 79.1 | 82.9 | 84.4 | pm |
| Held-current noise, estimate (nA rms) | 5 max | 7.06 (unmet) |  |  |  | noise |
| Supply power (uW) | 120 max | 91.2 |  |  |  | power |
| Two-cell function from a ramp (nA) | 80 max | 11.0 | 14.1 | 21.5 | 15.2 | func |
| Offset sigma, stretch (nA) | 40 max | 0.53 (20 samples) |  |  |  | offset |
| Model agreement (nA) | 2 max | 0.25 |  |  |  | model |
| Model SFDR, stretch (dB) | 62 min | 91.88 | 92.65 | 80.55 | 79.59 | model |

The project's own rows on the phase generator hold at every corner in the
same run. kh_core passes DRC and LVS, and all four planted faults are
caught: the layout's C2 columns on the p side's nets (LVS), the CMFB sensing
Y (atten), the source resistors ten times short (power) and the early
switches driven from the end of the delay chain (phase_early).

Noise stays open after three recorded attempts (8.45, 7.43 and 7.06 nA),
with the analysis in the design notes, section 6. The crossed corners and
five mismatch samples are recorded in the design notes, section 7.

### 2.1 Injection attenuation

With Miller off the held-current error at full scale is 11.5 nA at tt. With
Miller on it reads 0.025 nA, which is below what the transient resolves:
hand runs at other tolerances and integration methods give 0.007 to
0.050 nA (design notes, section 5.8). The ratio is therefore at least 230,
and the printed figure is not a precise number.

## 3. Use

Two commands cover a fresh machine. The first runs the main job, two cells
sampling and holding at tt, and prints each input against the held current.
The second builds the model and runs the measurement and model tests.

```
make demo
make test
```

`make signoff` runs the whole sign-off, as CI does (`bash .ci/run`).
`make model` builds the Verilator model into build/model, `make layout`
draws the core into build/layout, and `make layout-png` redraws its picture
in doc/ (it needs Debian's xvfb and netpbm). After a sign-off, `make sine`
runs the transistor-level sine for the datasheet, and `make plots` and
`make datasheet` redraw the datasheet's plots (Debian's gnuplot-nox) and
tables from the run. `make crossings` and `make mismatch` run the longer
sweeps outside CI, whose figures the design notes record.

The `signoff run` of both configurations behind the table, planted faults
included, took 11.5 minutes of wall time on this machine's 8 cores and 64.3
minutes of CPU time, within the 70 core-minutes that the plan allows. The
whole of `bash .ci/run` on commit 20c448a, in a fresh clone with an empty
HOME, took 12.0 minutes of wall time and 65.3 minutes of CPU time. lin,
func and acq run at ngspice's default reltol with a step cap, and the offset
and atten testbenches ramp the supply in 0.5 us (design notes, section 5.5).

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
| model/ | the real-number SystemVerilog model and its Verilator testbench |
| tcl/ | measurements (best fit, crossings, power-up, loop gain, noise sum, spectrum, sine fit), the model bench, the post scripts and the datasheet's plot and table scripts |
| tests/ | tcltest suites, their inputs in tests/cases/, the planted-fault patches in tests/faults/ |
| signoff/ | both configurations, the locked limits, the pending list, and extra/ for the crossings, mismatch and sine runs |
| doc/ | datasheet with its plots and generated tables, design review and design notes |
