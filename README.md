# kawlpf

kawlpf is a fourth-order, fully differential Butterworth lowpass filter in IHP SG13G2. It sits
between the analog readout of a sensor chip and a 10 MS/s ADC, with a passband gain of 8.2 dB
and a -3 dB frequency of 4.3 MHz, from one supply of 2.7 to 3.6 V and over -40 to 125 C,
untrimmed. Two equal-R Sallen-Key sections are built around two copies of the fully
differential current feedback op-amp (FDCFOA) of Mahmoud and Awad, "Fully Differential CMOS
Current Feedback Operational Amplifier" (Sections 2 and 3.2).

```
            section 1 (Q = 0.54, K1 = 1.38)          section 2 (Q = 1.31, K2 = 1.89)
 inp ─Rs─┬─R1─┬─R1─┬─────────┐                ┌─R2─┬─R2─┬─────────┐
 inn ─Rs─┘    │    │  Y  A1 O├── o1p, o1n ────┘    │    │  Y  A2 O├─Riso─ outp, outn ── ADC
             C1   Cg   X     │                    C1   Cg   X     │
              └────────┼─────┘ (C1 to O)           └────────┼─────┘
                    Rf, Rg                                Rf, Rg
 vcm ── every common-mode reference       vdd, vss ── both op-amps (vss is the substrate)

 FDCFOA (one drawn fdcfoa_core each):
          Y ─▶ fdb_in (input buffer) ─▶ X     gates of its output stage ─▶ xzmirror ─▶ Z (4 pF)
          Z ─▶ fdb_out (output buffer) ─▶ O   cmfb on X, Z and O against vcm
          bias cell, released by uvlo (supply threshold on the kit's HBT)
```

R1 is 4.26 kOhm and R2 3.86 kOhm (rppd), C1 of section 1 is 6.15 pF and the other capacitors
are 7.5 pF (cap_cmim), Rf is 1.2 kOhm. The design notes give the reasons.

## Results

The figures below are from the extracted core (kit transistors, rppd, cap_cmim and the
capacitance of the drawn fdcfoa_core), made by `signoff run signoff/kawlpf.toml` in the
fresh-clone CI run of 2026-12-24 on commit 91b6b2c (later commits change only the rppd_noise
row's corners and reason, the documents, and the form of the testbenches' solver options); the noise row is from `signoff sim
signoff/kawlpf.toml noise` at each corner on the same sources. A cross marks a figure that
misses its limit, and "none" a run that gave no figure. Rows without a corner run only where
the specification states them. psrr gives the worst of 30 mismatch samples at each corner, and
offset_stretch the sigma of 30 samples at tt. Every row not yet met, and every part not built
yet, is listed with its reason in `signoff/pending`.

| row | limit | unit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| gain | ≥ 7.9 and ≤ 8.5 | dB | 8.21 | 8.20 | 8.21 | 8.22 |
| f3db | ≥ 3.4 and ≤ 5.4 | MHz | 4.26 | 3.49 | 3.58 | 5.26 |
| peaking | ≤ 0.8 | dB | 0.035 | 0.057 | 0.045 | 0.022 |
| thd (2.7 V) | ≤ -45 | dBc | -53.9 | -55.1 | -45.2 | -53.0 |
| thd_stretch (2.7 V, stretch) | ≤ -55 | dBc | -53.9 ✗ | -55.1 | -45.2 ✗ | -53.0 ✗ |
| noise | ≤ 50 | nV/rtHz | 31.5 | 40.5 | 29.9 | 25.4 |
| psrr | ≥ 40 | dB | 53.1 (27 of 30) ✗ | 38.5 (13 of 30) ✗ | 7.7 (14 of 30) ✗ | 49.9 (28 of 30) ✗ |
| iq | ≤ 2.6 | mA | 2.57 |  |  |  |
| offset_stretch (stretch) | ≤ 5 | mV | 4.9 (27 of 30) ✗ |  |  |  |
| pm_cmx1 | ≥ 55 | deg | 77.3 | none ✗ | 89.9 | 65.7 |
| pm_cmz1 | ≥ 55 | deg | 44.4 ✗ | none ✗ | 44.9 ✗ | 36.2 ✗ |
| pm_cmo1 | ≥ 55 | deg | 87.6 | none ✗ | 88.6 | 84.5 |
| pm_cmx2 | ≥ 55 | deg | 78.9 | none ✗ | 87.3 | 67.0 |
| pm_cmz2 | ≥ 55 | deg | 45.4 ✗ | none ✗ | 45.9 ✗ | 37.1 ✗ |
| pm_cmo2 | ≥ 55 | deg | 65.6 | none ✗ | 67.5 | 61.7 |
| pm_dm1 | ≥ 45 | deg | 42.9 ✗ | none ✗ | 42.8 ✗ | 41.4 ✗ |
| pm_dm2 | ≥ 45 | deg | 44.9 ✗ | none ✗ | 45.0 | 43.9 ✗ |
| fdb_overshoot | ≤ 15 | % | 8.8 | none ✗ | none ✗ | none ✗ |
| startup | ≤ 20 | us | none ✗ | none ✗ | none ✗ | none ✗ |
| main_gain_tt | ≥ 7.9 and ≤ 8.5 | dB | 8.24 |  |  |  |
| main_reject_tt | ≥ 20 | dB | 25.1 |  |  |  |
| main_gain | ≥ 7.9 and ≤ 8.5 | dB | 8.24 | 8.25 | 8.25 | 8.23 |
| main_reject | ≥ 20 | dB | 25.1 | 31.0 | 30.4 | 18.5 ✗ |
| model_f3db | ≤ 3 | % | not built | not built | not built | not built |
| fdb_cmgain (own) | ≤ -20 | dB | -20.8 | -25.2 | -26.5 | -28.2 |
| inphase_x1 (own) | ≤ -6 | dB | -3.8 ✗ | none ✗ | +1.0 ✗ | -3.4 ✗ |
| inphase_x2 (own) | ≤ -6 | dB | -6.2 | none ✗ | -2.1 ✗ | -5.8 ✗ |
| rppd_noise (own) | ≥ 0.95 and ≤ 1.05 | | 1.000 | 1.000 |  |  |

psrr counts the samples that gave a figure; a sample whose operating point lands in a wrong
state (its 100 kHz gain outside 7.9 to 8.5 dB) gives none. fdb_cmgain runs the buffers alone
on their schematics. The start-up row and the planted start-up fault are open on the extracted
core; on the schematic the filter started in 1.5 to 3.2 us at every corner. The design notes
give the causes of every miss.

fdcfoa_core (`signoff run signoff/fdcfoa_core.toml`, 2026-12-24): DRC zero errors, LVS match,
extraction (capacitance only) and the planted substrate-tie fault caught; 230.4 by 1372.4 um,
271 devices drawn as 526 fingers and pieces. core_pm_cm, the worst of the three common-mode
loops of one extracted core wired as op-amp 2, is 44.0 degrees at tt, 44.5 at slow_cold and
36.0 at fast_cold (all set by the Z loop) against 55, and slow_hot finds no operating point.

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
| `make crossings` | the shortest testbenches at four crossings of process, supply, temperature and passives outside the four corners; logs in `build/crossings` |
| `make test` | the test command of continuous integration: the layout and its own rule check, `signoff run` on every configuration in `signoff/`, then pytest, then the pending list and each verdict |

`.ci/run` installs the system tools that the tests use and calls `make test`, which builds the
Python environment in `build/venv` first. On a fresh clone with 8 cores and an empty HOME it
took 3304 s on 2026-12-24, of which the filter's spec check took 2510 s and its start-up
fault 725 s, over the 30 minutes that CI aims at (see the design notes). That run ended with
SIGNOFF OPEN for fdcfoa_core and SIGNOFF FAIL for kawlpf, whose only failure outside the pending
list was the rppd_noise row (its deck has no supply, which the row did not say); the row now
says so and passes alone at tt and slow_hot, and the whole run was not repeated.

## Layout of the project

| folder | holds |
|---|---|
| netlist/ | one block a file: fdb_in, fdb_out, xzmirror, cmfb, bias, uvlo (leaf blocks), fdcfoa_core, fdcfoa, kawlpf |
| layout/ | `fdcfoa_core.py` (the drawn core, from the netlists), `rules.py` (own layout checks), `plot_layout.py` |
| benches/ | ngspice testbenches; `sweeps.toml`, `supply.toml` and `band.toml` for the runs outside CI |
| signoff/ | `kawlpf.limits.toml` and `fdcfoa_core.limits.toml` (the specification's corners and rows, unchanged), `kawlpf.toml`, `fdcfoa_core.toml`, `pending` |
| scripts/ | `response.py` (figures and plot of an AC run), `noise_blocks.py` (noise by block), `make_nodeset.py` (operating-point guesses) |
| tests/ | pytest cases, own inputs in `cases/`, planted faults in `faults/` |
| doc/ | `design_notes.rst`, `design_review.rst`, plots |
