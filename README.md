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
capacitance of the drawn fdcfoa_core), made by one of three runs, named in the last column:
"CI" is the fresh-clone CI run of 2026-12-26 on commit 0038c00 (4082 s, 8 cores, empty HOME);
"sim" is `signoff sim signoff/kawlpf.toml tran` on the present sources, after the two-tone
testbench was mended (in the CI run of 0038c00 its state check ran with the tones on and
refused every point, so the four tran rows gave no figure there); "d572813" is the last CI run
before, for the one row whose testbench and circuit have not changed since. A cross marks a
figure that misses its limit and "none" a run that gave no figure. psrr gives the worst of
the mismatch samples that gave a figure, with their count, and offset_stretch the sigma of
the tt samples that gave one. Every row not yet met, and every part not built yet, is listed
with its reason in `signoff/pending`.

| row | limit | unit | tt | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|---|---|
| gain | ≥ 7.9 and ≤ 8.5 | dB | 8.20 | 8.19 | 8.19 | 8.20 | CI |
| f3db | ≥ 3.4 and ≤ 5.4 | MHz | 4.269 | 3.49 | 3.58 | 5.27 | CI |
| peaking | ≤ 0.8 | dB | 0.25 | 0.31 | 0.27 | 0.22 | CI |
| thd (2.7 V) | ≤ -45 | dBc | -54.0 | -52.1 | -46.6 | -53.6 | CI |
| thd_stretch (2.7 V, stretch) | ≤ -55 | dBc | -54.0 ✗ | -52.1 ✗ | -46.6 ✗ | -53.6 ✗ | CI |
| noise | ≤ 50 | nV/rtHz | 32.9 | 42.2 | 31.2 | 26.4 | CI |
| psrr | ≥ 40 | dB | 45.5 (22 of 30) ✗ | 49.2 (2 of 30) ✗ | 42.2 (15 of 30) ✗ | 40.7 (20 of 30) ✗ | CI |
| iq | ≤ 2.6 | mA | 2.53 |  |  |  | CI |
| offset_stretch (stretch) | ≤ 5 | mV | 7.7 (22 of 30) ✗ |  |  |  | CI |
| pm_cmx1 | ≥ 55 | deg | 74.9 | 73.5 | 77.6 | 72.4 | CI |
| pm_cmz1 | ≥ 55 | deg | 77.7 | 84.5 | 88.2 | 72.6 | CI |
| pm_cmo1 | ≥ 55 | deg | 76.7 | 76.3 | 77.3 | 74.9 | CI |
| pm_cmx2 | ≥ 55 | deg | 74.9 | 73.4 | 77.5 | 72.4 | CI |
| pm_cmz2 | ≥ 55 | deg | 78.1 | 85.0 | 88.7 | 73.0 | CI |
| pm_cmo2 | ≥ 55 | deg | 60.7 | 61.1 | 61.7 | 58.5 | CI |
| pm_dm1 | ≥ 45 | deg | 52.2 | 51.0 | 52.6 | 51.4 | CI |
| pm_dm2 | ≥ 45 | deg | 46.7 | 45.07 | 47.1 | 46.4 | CI |
| fdb_overshoot | ≤ 15 | % | 13.7 | none ✗ | none ✗ | 18.2 ✗ | CI |
| startup (2.7 V, -40 C) | ≤ 20 | us | 2.85 | 2.84 | 2.84 | none ✗ | CI |
| main_gain_tt | ≥ 7.9 and ≤ 8.5 | dB | 8.30 |  |  |  | sim |
| main_reject_tt | ≥ 20 | dB | 27.3 |  |  |  | sim |
| main_gain | ≥ 7.9 and ≤ 8.5 | dB | 8.30 | 8.35 | 8.34 | 8.27 | sim |
| main_reject | ≥ 20 | dB | 27.3 | 33.4 | 32.9 | 20.35 | sim |
| model_f3db | ≤ 3 | % | not built | not built | not built | not built | |
| release (own, 2.7 V, -40 C) | ≤ 20 | us | 2.54 | 3.21 | 3.21 | 2.03 | CI |
| fdb_cmgain (own) | ≤ -20 | dB | -19.95 ✗ | -19.30 ✗ | -19.71 ✗ | -20.28 | CI |
| cm_hold (own) | ≤ 50 | mV | 1.61 | 5.29 | none ✗ | 1.24 | CI |
| inphase_x1 (own) | ≤ -6 | dB | -18.9 | -12.2 | -13.4 | -19.2 | CI |
| inphase_x2 (own) | ≤ -6 | dB | -18.5 | -12.2 | -13.4 | -18.4 | CI |
| rppd_noise (own) | ≥ 0.95 and ≤ 1.05 | | 1.000 | 1.000 |  |  | CI |

The response rows are measured without mismatch; some mismatch samples start into a state with
no passband gain (pending row mismatch-states). Every filter testbench prints the state it measured (vcm, the six common modes, each op-amp's
supply current, and how far they move in 200 ns from the operating point) and gives no figure
unless the filter is alive by all of them. psrr and offset take Newton's operating point or
none: ngspice's transient fallback is deselected there, so a mismatch sample that Newton does
not solve from the guesses gives no figure at once; the design notes give what is known of
those samples (at slow_hot they never leave Newton's phase with the guesses held). The
start-up row has no figure at fast_cold because its testbench did not finish in its 30
minutes; the supply threshold's trip is where ngspice's steps fail at looser tolerances, so
both ramps run at a relative tolerance of 1e-5. The release of X and O held at 0 V is the
project's own row (release); signoff notes that its held operating point came from the
transient fallback, so it is not counted as met (pending row release-fallback).
fdb_overshoot's slow corners find no operating point for the step testbench. fdb_cmgain and
cm_hold run the buffers alone on their schematics; cm_hold at slow_cold ended in a failed
transient operating point. pm_dm2 at slow_hot keeps 0.07 degrees of margin and main_reject
at fast_cold 0.35 dB.

fdcfoa_core (`signoff run signoff/fdcfoa_core.toml`, CI run of 0038c00): SIGNOFF PASS. DRC
zero errors, LVS match, extraction (capacitance only), the planted substrate-tie fault caught;
261.5 by 1324.6 um, 316 devices drawn as 785 fingers, each at the schematic's finger width, and
resistor pieces. core_pm_cm, the worst of the three common-mode loops of one extracted core
wired as op-amp 2, is 70.9 degrees at tt, 69.9 at slow_hot, 72.0 at slow_cold and 68.0 at
fast_cold (the O loop), each operating point by Newton.

![differential response at tt](doc/plots/response_tt.png)

The plot is generated by `make sim` (scripts/response.py) from the AC testbench at tt, on the
extracted core; the one shown was drawn from `signoff sim signoff/kawlpf.toml ac --corner tt` on
the present sources.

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
Python environment in `build/venv` first. The fresh-clone run of 0038c00 (8 cores, empty
HOME) took 4082 s: fdcfoa_core signed off (SIGNOFF PASS), and kawlpf ended SIGNOFF FAIL
only on the four tran rows, whose testbench has since been mended (see above); every other
row that failed is in `signoff/pending`. No CI run of the sources after that mend was made.

## Layout of the project

| folder | holds |
|---|---|
| netlist/ | one block a file: fdb_in, fdb_out, xzmirror, cmfb (with cmfb_z, the Z loop's cell), bias, uvlo (leaf blocks), fdcfoa_core, fdcfoa, kawlpf |
| layout/ | `fdcfoa_core.py` (the drawn core, from the netlists), `rules.py` (own layout checks), `plot_layout.py` |
| benches/ | ngspice testbenches; `state.inc`, the state guard that every filter testbench includes, `metered.inc`, the op-amp with its supply current brought out; `healthy.inc` and `settle.inc`, the reference point and one case of the start-up and release testbenches; `window.inc`, the last 2 us of one power-up case; `sweeps.toml`, `supply.toml`, `band.toml` and `states.toml` for the runs outside CI |
| signoff/ | `kawlpf.limits.toml` and `fdcfoa_core.limits.toml` (the specification's corners and rows, unchanged), `kawlpf.toml`, `fdcfoa_core.toml`, `pending` |
| scripts/ | `response.py` (figures and plot of an AC run), `noise_blocks.py` (noise by block), `make_nodeset.py` (operating-point guesses) |
| tests/ | pytest cases, own inputs in `cases/`, planted faults in `faults/` |
| doc/ | `design_notes.rst`, `design_review.rst`, plots |
