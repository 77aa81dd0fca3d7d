# kawlpf

kawlpf is a fourth-order, fully differential Butterworth lowpass filter in IHP SG13G2. It sits
between the analog readout of a sensor chip and a 10 MS/s ADC, with a passband gain of 8.2 dB
and a -3 dB frequency of 4.3 MHz, from one supply of 2.7 to 3.6 V and over -40 to 125 C,
untrimmed. Two equal-R, equal-C Sallen-Key sections are built around two copies of the fully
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

RESULTS_TEXT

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
Python environment in `build/venv` first. CI_TIME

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
