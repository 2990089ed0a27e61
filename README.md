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
gate capacitance multiplied by the amplifier's gain. The static pin men turns
the Miller effect off (S3 stays closed).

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

The table gives every row of the specification with its best figure so far.
All figures come from the schematic (xschem netlists with junction areas and
estimated wire loads), in the CI run of `signoff run signoff/kernelhold.toml`
on 2026-12-20 (`bash .ci/run` in a fresh clone). The core is not drawn yet,
so rows that the specification holds on the extracted core are given on the
schematic. The noise figure is an estimate from .noise and kT/C, not a
periodic noise analysis.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Signal-dependent error (nA) | 6 max | 0.26 | 1.10 | 1.03 | 0.86 | lin |
| Current gain | 0.995 to 1.005 | 1.0012 | 1.0001 | 0.9991 | 1.0016 | lin |
| Injection attenuation, gate voltage | 10 min | 3716 (see 2.1) | | | | atten |
| Acquisition (ns) | 350 max | 247 | 280 | 322 | 224 | acq |
| Hold phase margin (deg) | 55 min | 62.2 | 59.0 | 65.8 | 66.9 | pm |
| CMFB phase margin (deg) | 55 min | 78.7 | 79.2 | 78.8 | 79.8 | pm |
| Sampling phase margin (deg) | 45 min | 75.3 | 73.1 | 80.6 | 80.9 | pm |
| Held-current noise, estimate (nA rms) | 5 max | 8.45 (unmet) | | | | noise |
| Supply power (uW) | 120 max | 89.2 | | | | power |
| Two-cell function from a ramp (nA) | 80 max | 6.6 | 11.7 | 20.5 | 8.3 | func |
| Offset sigma, stretch (nA) | 40 max | 2.90 (20 samples) | | | | offset |
| Model agreement (nA) | 2 max | not built | | | | model |
| Model SFDR, stretch (dB) | 62 min | not built | | | | model |

The project's own row on the held-current attenuation (section 2.1) reads
0.67 at tt and is open. Only the rows that the specification names at every
corner were run at the four corners.

### 2.1 Injection attenuation

With Miller off the differential gate error at full scale is 24.6 uV at tt.
With Miller on it reads 6.6 nV in the CI run, and 5.4 nV in an earlier
`signoff sim` run of the same netlists that measured 2 us later. Both are
close to what the transient resolves at its tolerance (reltol 3e-4), so the
ratio of 3716 is well above 10 but is not a precise number. Taken on the held
current (each side's gate error times its own gm), the error is 0.71 nA with
Miller off and 1.07 nA with Miller on. S1's common-mode charge meets only C3
and the gate's own capacitance once X floats. It steps both gates by about
1.5 mV (a hand run of the atten deck on the netlists of the first commit) and
turns into a differential current through gm_p - gm_n. Cancelling that
charge is open work.

## 3. Use

Two commands cover a fresh machine. The first runs the main job, two cells
sampling and holding at tt, and prints each input against the held current.
The second runs the measurement tests.

```
make demo
make test
```

`make signoff` runs the whole sign-off, as CI does (`bash .ci/run`). The CI
run above took 6.9 minutes of wall time on this machine's 8 cores and 49
minutes of CPU time, against the plan's budget of 55 core-minutes for a run
with its planted faults, which are not built yet.

The project needs `signoff`, the sign-off command on this machine (see
`signoff help`), with ngspice 45, xschem and tclsh 8.6 with tcllib, and the
SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

## 4. Repository

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: kh_core, kh_src, kh_ota, kh_bias, kh_phase |
| spice/ | kh_cell.spice, the whole cell |
| benches/ | ngspice testbenches, the two-cell rig and the replica load |
| tcl/ | measurements (best fit, crossings, loop gain, noise sum) and the post scripts |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
