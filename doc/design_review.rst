Design review
=============

The design review of the plan took place before design work and simulated nothing. It
worked through the specification and the plan with concrete cases at the worst corner, with
real loads and parasitics. A second reading of the plan later added S1 and S2. Each finding
below was accepted, and its fix is part of the design. The figures in the failing-case and
fix columns are the review's hand estimates. The last column says which run covers the finding
and whether that run has been made; its figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Op-amp 2 drives the 3 pF ADC load directly. With about 90 uA in each class-AB output
       stage the output pole is near 116 MHz, so a 150 MHz crossover has a phase margin
       near -10 degrees while the AC response still looks clean.
     - blocking
     - Riso of 250 Ohm (rppd) per side between op-amp 2's outputs and outp/outn, after Rf
       and C1. The ADC pole near 180 MHz costs under 0.1 % of the -3 dB frequency.
     - pm_dm2 (stb) and fdb_overshoot (fdbstep, loaded with Riso and the ADC) at every
       corner. Run in the CI run of 2026-12-24: pm_dm2 61.9 to 64.2 degrees and fdb_overshoot 8.8 to 12.1 %, met at every corner.
   * - R2
     - A buffer whose pairs follow the input common mode makes O follow Z, and the loop
       X, Rf, Z, O has a gain of Rz/Rf of about 300. cmfb_o then moves O by about 1/300 and
       the Z and O loops keep only 25 to 50 degrees.
     - major
     - fdb is the differential-difference arrangement of equations 1 to 3 of the published
       buffer, which enforces only the differential output. Its common-mode gain from
       input to output must be -20 dB or less.
     - Own row fdb_cmgain (fdbcm), own rows inphase_x1 and inphase_x2 (stb, peak of the
       in-phase loop through the x pins, at most -6 dB), and the six pm_cm rows. Run in the CI run of 2026-12-24: fdb_cmgain misses at slow_hot and slow_cold, the in-phase rows at tt, slow_hot and slow_cold, and four pm_cm rows at slow_hot. Open, see the design notes.
   * - R3
     - Cg split as C/2 across y+ and y- removes the only common-mode pole at y. The path
       O, C1, a, R, y, fdb1, X, O then has a common-mode loop gain of 0.91 to 0.94 near
       15 to 20 MHz, about 20 dB of peaking where the ADC kicks back.
     - major
     - Cg from each y node to vss, never across.
     - kawlpf.sp (each Cg to vss), and the in-phase rows of stb. The netlist has each Cg to vss. The in-phase rows ran in the CI run of 2026-12-24 (see R2).
   * - R4
     - ngspice's fourier stops at the 9th harmonic by default, so the 10 MHz tone of a
       1 MHz fundamental is never computed and reject_db has no value.
     - major
     - nfreqs set to 11 in the tran bench.
     - main_reject_tt and main_reject. Run in the CI run of 2026-12-24: main_reject_tt 29.3 dB, main_reject 21.8 to 36.7 dB, met.
   * - R5
     - A 10 us supply ramp couples tens of nA into the bias gates, which starts a
       self-biased loop whose start-up branch is cut, so a ramp-only bench passes a dead
       cell. A total-current floor cannot show that each op-amp is biased, nor a stuck
       X or Z loop.
     - major
     - Three cases (10 us ramp, 1 ms ramp, dead start with the bias nets at zero
       current); the X, Z and O common modes and each op-amp's supply current monitored;
       a planted fault that cuts the start-up branch must fail the row. The dead start is
       a 10 ns supply step from the unpowered state, because .ic on the bias nets did not
       hold (see the design notes).
     - startup at every corner, and the fault tests/faults/startup_cut.patch. Run in the CI run of 2026-12-24: startup runs at every corner but gives no figure, because its 1 ms ramp stops at its point limit. With the fault applied every case ends out of band at every corner, but signoff cannot count it as caught while the row has no figure without it, so the fault is on the pending list.
   * - R6
     - Counting the start-up time from the end of the ramp gives no value or a negative
       one, because the bias regenerates near 1.3 to 1.6 V and settles during the ramp.
     - minor
     - Each case counts from the moment vdd reaches 2.7 V to the last exit of any
       monitored quantity from its band, and is 0 if all are settled then.
     - startup. Run in the CI run of 2026-12-24: the 10 us ramp gives 0.07 to 0.27 us and the dead start 1.30 to 1.80 us; the 1 ms ramp gives none (see R5).
   * - R7
     - The -3 dB budget was off centre and overspent. The RC product spans 0.802 to 1.235
       of typical, and a typical corner at 4.30 MHz with +0.8 % from the op-amps reaches
       5.404 MHz at fast_cold.
     - major
     - 4.265 MHz +- 0.5 % at tt with Rs, wire loads and the op-amps in place; op-amp
       bandwidth, K2 error and y-node capacitance together within +- 1.0 % between tt and
       each extreme.
     - f3db at slow_hot and fast_cold, and model_f3db. Run in the CI run of 2026-12-24: f3db 4.266 MHz at tt and 3.48 to 5.28 MHz at the corners, met. model_f3db is not built yet.
   * - R8
     - The noise budget has about 2 % margin at slow_hot. The resistors take 42.1 nV,
       op-amp noise is amplified by 1.26 and 1.16, and flicker of 1 um devices adds about
       1.7 nV each at 1 MHz; the estimate is 48 to 50.5 nV.
     - major
     - Budget at slow_hot: both op-amps together at most 24 nV; pair gm of 1.2 mS with
       L of 1 um or more; Z replicas at Vov of 0.4 V or more; 0.2 mA more supply budget.
     - noise at slow_hot. Run in the CI run of 2026-12-24: noise 60.6 nV/rtHz at tt and 80.9 at slow_hot, missed and pending.
   * - R9
     - The level shift drawing its current from the supply, as in equation 4, spreads by
       over ten times between slow_cold and fast_cold and is likely cut off at slow_cold,
       which moves a pole into the buffer's loop.
     - major
     - The level-shift devices take bias-cell currents (2 units of nbias at each gn node,
       the loads at each gp node) and their gates come from the class-AB replica in the
       bias cell.
     - fdb_overshoot and pm_dm1, pm_dm2 at slow_cold; the crossing runs. Run in the CI run of 2026-12-24: fdb_overshoot 8.8 %, pm_dm1 63.2 and pm_dm2 64.2 degrees at slow_cold, met. The crossing runs are not built yet.
   * - R10
     - A mismatch sample whose operating point lands in the zero-current state, or with a
       loop at a rail, passes supply ripple only through symmetric capacitance, so PSRR
       reads high and the offset near zero.
     - major
     - Each psrr and offset sample measures its own 100 kHz gain and prints no figure
       unless it lies within 7.9 to 8.5 dB.
     - psrr and offset_stretch. Run in the CI run of 2026-12-24: every one of the 30 samples at each corner printed its figure. psrr misses at slow_hot and fast_cold. Two slow_cold samples (3 and 16) solved their operating point only by ngspice's transient fallback. Both gave a normal gain (8.23 dB) and met psrr.
   * - S1
     - A common mode that leaves its band after a dead start and latches near a rail
       gives its last exit as the start-up time, and the supply current, compared with
       the final value of the same run, passes too. A filter that never starts would get
       a figure.
     - major
     - The start-up figure is printed only if, at the end of every case, every monitored
       common mode is inside its band and each op-amp's supply current is within 5 % of
       its value at the healthy operating point, which is also the reference of the band.
     - startup. Built. In the CI run of 2026-12-24 it was exercised only by the 1 ms ramp, which ends out of band at its point limit at every corner, so no figure was given.
   * - S2
     - fdbstep loads the buffer only as section 2's output buffer. Op-amp 1's input buffer
       drives Rf parallel Rg/2 of about 1 kOhm and its gate nodes also drive the Z
       replicas. A 400 MHz resonance there costs only about 12 degrees at the current
       feedback crossover, so pm_dm1 passes while the filter nearly oscillates.
     - major
     - fdbstep also steps each buffer inside both op-amps with the real filter loads and
       replicas: Z held at vcm by the testbench so the current feedback loop is open, y
       stepped with x read, then z stepped with o read. The worst overshoot of both edges
       of all five cases is the figure.
     - fdb_overshoot. Built and run in the CI run of 2026-12-24: the worst of the five cases is 8.8 to 12.1 % across the corners, met.
