# kawlpf

kawlpf is a fourth-order, fully differential Butterworth lowpass filter in IHP SG13G2. It sits
between the analog readout of a sensor chip and a 10 MS/s ADC, with a passband gain of 8.2 dB
and a -3 dB frequency of 4.3 MHz, from one supply of 2.7 to 3.6 V and over -40 to 125 C,
untrimmed. Two equal-R Sallen-Key sections are built around two copies of the fully
differential current feedback op-amp (FDCFOA) of Mahmoud and Awad, "Fully Differential CMOS
Current Feedback Operational Amplifier" (Sections 2 and 3.2).

```
            section 1 (K1 = 1.34)                    section 2 (K2 = 1.95)
 inp ─Rs─┬─R1─┬─R1─┬─────────┐                ┌─R2─┬─R2─┬─────────┐
 inn ─Rs─┘    │    │  Y  A1 O├── o1p, o1n ────┘    │    │  Y  A2 O├─Riso─ outp, outn ── ADC
             C1   Cg   X     │                    C1   Cg   X     │
              └────────┼─────┘ (C1 to O)           └────────┼─────┘
                    Rf, Rg                                Rf, Rg
 vcm ── every common-mode reference       vdd, vss ── both op-amps (vss is the substrate)

 FDCFOA (one drawn fdcfoa_core each):
          Y ─▶ fdb_in (input buffer) ─▶ X     gates of its output stage ─▶ xzmirror ─▶ Z (4 pF)
          Z ─▶ fdb_out (output buffer) ─▶ O   cmfb on X and O, cmfb_z on Z, against vcm
          bias cell, released by uvlo (supply threshold on the kit's HBT)
```

R1 is 4.32 kOhm and R2 3.91 kOhm (rppd), C1 of section 1 is 6.75 pF and the other capacitors
are 7.5 pF (cap_cmim), Rf is 1.5 kOhm. The design notes give the reasons.

## Results

The figures below are from the extracted core (kit transistors, rppd, cap_cmim and the
capacitance of the drawn fdcfoa_core), made by `signoff run signoff/kawlpf.toml` in the
fresh-clone CI run of 2026-12-25 on commit d572813 (later commits change only the documents,
netlist comments and the reasons in the pending list). A cross marks a figure that misses its limit, and
"none" a run that gave no figure. Rows without a corner run only where the specification
states them. psrr gives the worst of the mismatch samples that gave a figure at each corner,
and offset_stretch the sigma of the tt samples that gave one. Every row not yet met, and
every part not built yet, is listed with its reason in `signoff/pending`.

| row | limit | unit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| gain | ≥ 7.9 and ≤ 8.5 | dB | 8.20 | 8.19 | 8.19 | 8.20 |
| f3db | ≥ 3.4 and ≤ 5.4 | MHz | 4.266 | 3.49 | 3.58 | 5.27 |
| peaking | ≤ 0.8 | dB | 0.26 | 0.30 | 0.28 | 0.22 |
| thd (2.7 V) | ≤ -45 | dBc | -53.9 | -55.2 | -45.7 | -53.3 |
| thd_stretch (2.7 V, stretch) | ≤ -55 | dBc | -53.9 ✗ | -55.2 | -45.7 ✗ | -53.3 ✗ |
| noise | ≤ 50 | nV/rtHz | 32.9 | 42.2 | 31.2 | 26.5 |
| psrr | ≥ 40 | dB | 45.4 (27 of 30) ✗ | 39.9 (22 of 30) ✗ | 39.6 (17 of 30) ✗ | 46.8 (29 of 30) ✗ |
| iq | ≤ 2.6 | mA | 2.57 |  |  |  |
| offset_stretch (stretch) | ≤ 5 | mV | none (6.3 from 27 of 30) ✗ |  |  |  |
| pm_cmx1 | ≥ 55 | deg | 106.2 | 106.4 | 104.3 | 86.9 |
| pm_cmz1 | ≥ 55 | deg | 87.5 | 87.6 | 104.2 | 89.8 |
| pm_cmo1 | ≥ 55 | deg | 86.0 | 85.9 | 87.6 | 82.3 |
| pm_cmx2 | ≥ 55 | deg | 101.1 | 109.3 | 98.8 | 83.1 |
| pm_cmz2 | ≥ 55 | deg | 86.8 | 86.0 | 107.8 | 89.3 |
| pm_cmo2 | ≥ 55 | deg | 61.0 | 61.8 | 63.1 | 57.0 |
| pm_dm1 | ≥ 45 | deg | 51.7 | 51.4 | 51.6 | 50.8 |
| pm_dm2 | ≥ 45 | deg | 46.7 | 45.7 | 46.8 | 46.4 |
| fdb_overshoot | ≤ 15 | % | 14.2 | none ✗ | none ✗ | none ✗ |
| startup | ≤ 20 | us | none ✗ | none ✗ | none ✗ | none ✗ |
| main_gain_tt | ≥ 7.9 and ≤ 8.5 | dB | 8.30 |  |  |  |
| main_reject_tt | ≥ 20 | dB | 27.3 |  |  |  |
| main_gain | ≥ 7.9 and ≤ 8.5 | dB | 8.30 | 8.36 | 8.34 | 8.27 |
| main_reject | ≥ 20 | dB | 27.3 | 33.5 | 32.8 | 20.4 |
| model_f3db | ≤ 3 | % | not built | not built | not built | not built |
| fdb_cmgain (own) | ≤ -20 | dB | -20.7 | -25.1 | -26.4 | -28.1 |
| inphase_x1 (own) | ≤ -6 | dB | -15.2 | -10.8 | -11.8 | -14.5 |
| inphase_x2 (own) | ≤ -6 | dB | -13.4 | -12.3 | -12.5 | -12.3 |
| rppd_noise (own) | ≥ 0.95 and ≤ 1.05 | | 1.000 | 1.000 |  |  |

psrr is judged on all 30 samples at each corner, so a corner whose samples did not all give
a figure counts as missed. A sample gives none when its operating point lands in a wrong
state (its 100 kHz gain outside 7.9 to 8.5 dB) or when it runs past the testbench's 6 minute
limit; these are the samples that Newton does not solve and that ngspice's transient
fallback carries. The same fallback leaves the step testbench without a figure at three
corners. The start-up row gives no figure within its 12 minute limit at any corner;
design runs of its cases are in the design notes. fdb_cmgain runs the buffers alone on their
schematics. The design notes give the causes of every miss. pm_dm2 at slow_hot keeps 0.7
degrees of margin, thd at slow_cold 0.7 dB, main_reject at fast_cold 0.4 dB and
fdb_overshoot at tt 0.8 %.

fdcfoa_core (`signoff run signoff/fdcfoa_core.toml`, same CI run): SIGNOFF PASS. DRC zero
errors, LVS match, extraction (capacitance only), the planted substrate-tie fault caught;
230.4 by 1377.7 um, 273 devices drawn as 527 fingers and pieces. core_pm_cm, the worst of the
three common-mode loops of one extracted core wired as op-amp 2, is 69.0 degrees at tt, 69.9
at slow_hot, 71.3 at slow_cold and 64.3 at fast_cold (the O loop; the Z loop keeps 88.2 to
103.3).

![differential response at tt](doc/plots/response_tt.png)

The plot is generated by `make sim` (scripts/response.py) from the AC testbench at tt, on the
extracted core.

![fdcfoa_core](doc/plots/layout_core.png)

The layout picture is generated by `make plots` (layout/plot_layout.py).

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode at vcm, from a 100 Ohm source per side |
| outp, outn | out | differential output to the ADC (3 pF behind 50 Ohm per side) |
| vcm | in | mid-rail reference; every common-mode loop compares against it |
| vdd, vss | supply | 2.7 to 3.6 V; vss is the substrate |

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the
packages of `requirements.txt` (klayout among them, for the layout), and the sign-off command
`signoff`, which runs DRC, LVS and extraction of the drawn core and holds every figure of the
testbenches to the specification's limits at every corner. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

## Commands

| command | what it does |
|---|---|
| `make sim` | runs the AC testbench at tt, prints gain, -3 dB frequency and peaking, and plots the response to `build/plots/response_tt.png`, with the Python packages in `build/venv` (made on first use) |
| `make layout` | draws fdcfoa_core from the netlists (`build/gds/fdcfoa_core.gds`), with its LVS schematic and the guesses that its testbenches need |
| `make rules` | the project's own check of latch-up tie distance (LU.b) and wide-metal spacing on the drawn core |
| `make plots` | the layout picture `doc/plots/layout_core.png` |
| `make supply` | fixed-supply transients of the filter from 1.5 to 3.6 V at each corner, as built and with the supply threshold taken out; logs in `build/supply` |
| `make states` | short testbenches from forced states at each corner: a common-mode current into Z of op-amp 2, a dead start of fdb_in alone and the release of a wound-up cmfb integrator; logs in `build/states` |
| `make crossings` | the shortest testbenches at four crossings of process, supply, temperature and passives outside the four corners; logs in `build/crossings` |
| `make test` | the test command of continuous integration: the layout and its own rule check, `signoff run` on every configuration in `signoff/`, then pytest, then the pending list and each verdict |

`.ci/run` installs the system tools that the tests use and calls `make test`, which builds the
Python environment in `build/venv` first. On a fresh clone of d572813 with 8 cores and an
empty HOME it took 3276 s on 2026-12-25, of which the filter's spec check took 2505 s and its
start-up fault 726 s, over the 30 minutes that CI aims at (see the design notes). That run
ended with SIGNOFF PASS for fdcfoa_core and SIGNOFF OPEN for kawlpf (every failure on the
pending list), and 66 pytest cases passed. offset_stretch gave no figure there because 3 of
its 30 samples ran past the 6 minute limit; the sigma of the 27 that finished, read from their
logs, is 6.3 mV.

## Layout of the project

| folder | holds |
|---|---|
| netlist/ | one block a file: fdb_in, fdb_out, xzmirror, cmfb (with cmfb_z, the Z loop's cell), bias, uvlo (leaf blocks), fdcfoa_core, fdcfoa, kawlpf |
| layout/ | `fdcfoa_core.py` (the drawn core, from the netlists), `rules.py` (own layout checks), `plot_layout.py` |
| benches/ | ngspice testbenches; `sweeps.toml`, `supply.toml`, `band.toml` and `states.toml` for the runs outside CI |
| signoff/ | `kawlpf.limits.toml` and `fdcfoa_core.limits.toml` (the specification's corners and rows, unchanged), `kawlpf.toml`, `fdcfoa_core.toml`, `pending` |
| scripts/ | `response.py` (figures and plot of an AC run), `noise_blocks.py` (noise by block), `make_nodeset.py` (operating-point guesses) |
| tests/ | pytest cases, own inputs in `cases/`, planted faults in `faults/` |
| doc/ | `design_notes.rst`, `design_review.rst`, plots |
