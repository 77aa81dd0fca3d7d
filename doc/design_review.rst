Design review
=============

The design review of the plan took place before design work and simulated nothing. It
worked through the specification and the plan with concrete cases at the worst corner, with
real loads and parasitics. A second reading of the plan later added S1 and S2. Each finding
below was accepted, and its fix is part of the design. The figures in the failing-case and
fix columns are the review's hand estimates. R11 to R22 come from the review of the revised
plan, R23 to R30 from the review of the drawn filter, and R31 from a power-up run of it. The
last column says which run covers the finding and whether that run has been made. For R1 to
R22 its figures are from the fresh-clone CI run of commit d572813 (2026-12-25) on the
extracted core unless it says otherwise; for R23 to R30 they are from the CI run of 2288a92
or from the named ``signoff sim`` runs on the same sources, and for R31 from the named run.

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
       corner. CI run: pm_dm2 45.7 to 46.8 degrees at every corner, met, after Rf of 1.5 kOhm
       and 0.2 pF of compensation in fdb_out; fdb_overshoot 14.2 % at tt, met (8.8 % with
       fdb_out's earlier 0.26 pF); at the other corners the testbench's operating point comes
       only from ngspice's transient fallback, which leaves the buffers in a state where they
       do not follow the step, so there is no figure (see the design notes).
   * - R2
     - A buffer whose pairs follow the input common mode makes O follow Z, and the loop
       X, Rf, Z, O has a gain of Rz/Rf of about 300. cmfb_o then moves O by about 1/300 and
       the Z and O loops keep only 25 to 50 degrees.
     - major
     - fdb is the differential-difference arrangement of equations 1 to 3 of the published
       buffer, which enforces only the differential output. Its common-mode gain from
       input to output must be -20 dB or less.
     - Own row fdb_cmgain (fdbcm), own rows inphase_x1 and inphase_x2 (stb, peak of the
       in-phase loop through the x pins, at most -6 dB), and the six pm_cm rows. CI run:
       fdb_cmgain -20.7 to -28.1 dB, met at every corner (both buffers, schematic); inphase_x1
       -10.8 to -15.2 dB and
       inphase_x2 -12.3 to -13.4 dB, met; the common-mode margins 57.0 degrees or more, met,
       with the Z loop on its own cmfb cell (see the design notes).
   * - R3
     - Cg split as C/2 across y+ and y- removes the only common-mode pole at y. The path
       O, C1, a, R, y, fdb1, X, O then has a common-mode loop gain of 0.91 to 0.94 near
       15 to 20 MHz, about 20 dB of peaking where the ADC kicks back.
     - major
     - Cg from each y node to vss, never across.
     - kawlpf.sp (each Cg to vss), and the in-phase rows of stb. The netlist has each Cg to
       vss. The in-phase rows are in the CI run (see R2).
   * - R4
     - ngspice's fourier stops at the 9th harmonic by default, so the 10 MHz tone of a
       1 MHz fundamental is never computed and reject_db has no value.
     - major
     - nfreqs set to 11 in the tran bench.
     - main_reject_tt and main_reject. CI run: main_reject_tt 27.3 dB, met; main_reject 27.3 to
       33.5 dB at tt, slow_hot and slow_cold, and 20.4 dB at fast_cold, met after the network
       was sharpened (19.2 dB in the CI run of 3b2f446; see the design notes).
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
     - startup at every corner, and the fault tests/faults/startup_cut.patch. The dead
       start is a 10 ns supply step, and a fourth case holds X and O at 0 V with switches of
       the testbench. On the schematic startup gave 1.5 to 3.2 us and caught the fault (design
       runs). CI run: no figure at any corner, because each case takes 7 to 16 minutes on the
       two extracted cores, over the 12 minute limit. Design runs of the cases: the 10 us ramp
       settles in 6.4 us at tt and 7.8 us at the slow corners but not at fast_cold, and the
       fourth case cycles at slow_cold (see the design notes), so the row and the fault are
       open.
   * - R6
     - Counting the start-up time from the end of the ramp gives no value or a negative
       one, because the bias regenerates near 1.3 to 1.6 V and settles during the ramp.
     - minor
     - Each case counts from the moment vdd reaches 2.7 V to the last exit of any
       monitored quantity from its band, and is 0 if all are settled then.
     - startup. Built as the fix says. CI run: see R5.
   * - R7
     - The -3 dB budget was off centre and overspent. The RC product spans 0.802 to 1.235
       of typical, and a typical corner at 4.30 MHz with +0.8 % from the op-amps reaches
       5.404 MHz at fast_cold.
     - major
     - 4.265 MHz +- 0.5 % at tt with Rs, wire loads and the op-amps in place; op-amp
       bandwidth, K2 error and y-node capacitance together within +- 1.0 % between tt and
       each extreme.
     - f3db at slow_hot and fast_cold, and model_f3db. CI run: f3db 4.266 MHz at tt, 3.49 at
       slow_hot, 3.58 at slow_cold and 5.27 at fast_cold, met. model_f3db is not built yet.
   * - R8
     - The noise budget has about 2 % margin at slow_hot. The resistors take 42.1 nV,
       op-amp noise is amplified by 1.26 and 1.16, and flicker of 1 um devices adds about
       1.7 nV each at 1 MHz; the estimate is 48 to 50.5 nV.
     - major
     - Budget at slow_hot: both op-amps together at most 24 nV; pair gm of 1.2 mS with
       L of 1 um or more; Z replicas at Vov of 0.4 V or more; 0.2 mA more supply budget.
     - noise at slow_hot. CI run: 32.9 nV/rtHz at tt and 42.2 at slow_hot, met.
   * - R9
     - The level shift drawing its current from the supply, as in equation 4, spreads by
       over ten times between slow_cold and fast_cold and is likely cut off at slow_cold,
       which moves a pole into the buffer's loop.
     - major
     - The level-shift devices take bias-cell currents (2 units of nbias at each gn node,
       the loads at each gp node) and their gates come from the class-AB replica in the
       bias cell.
     - fdb_overshoot and pm_dm1, pm_dm2 at slow_cold; the crossing runs. CI run: pm_dm1
       51.6 and pm_dm2 46.8 degrees at slow_cold, met; fdb_overshoot has no figure there (see R1). The
       crossing runs (make crossings) were made in part on an earlier netlist (design notes).
   * - R10
     - A mismatch sample whose operating point lands in the zero-current state, or with a
       loop at a rail, passes supply ripple only through symmetric capacitance, so PSRR
       reads high and the offset near zero.
     - major
     - Each psrr and offset sample measures its own 100 kHz gain and prints no figure
       unless it lies within 7.9 to 8.5 dB.
     - psrr and offset_stretch. CI run: the guard holds back every sample whose 100 kHz
       gain is off. On the extracted core 13 of 30 slow_cold, 8 of 30 slow_hot, 3 of 30 tt
       and 1 of 30 fast_cold samples give no figure (reached only through ngspice's transient
       fallback, they land in such a state or run past the 6 minute limit), and the worst of
       the rest is 39.6 dB at slow_cold, so psrr is open (see the pending list).
   * - S1
     - A common mode that leaves its band after a dead start and latches near a rail
       gives its last exit as the start-up time, and the supply current, compared with
       the final value of the same run, passes too. A filter that never starts would get
       a figure.
     - major
     - The start-up figure is printed only if, at the end of every case, every monitored
       common mode is inside its band and each op-amp's supply current is within 5 % of
       its value at the healthy operating point, which is also the reference of the band.
     - startup. Built. CI run: see R5.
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
     - fdb_overshoot. Built. CI run: 14.2 % at tt, met (8.8 % with fdb_out's earlier 0.26 pF);
       at the other corners there is no figure (see R1).
   * - R11
     - The first cut's 12/2 um pairs at 40 uA need a gate-source voltage of 1.15 V at ss and
       -40 C, so at 2.7 V the tails sit at 0.28 to 0.31 V, out of saturation, and the
       buffer's common-mode gain rises to +2.4 dB at slow_hot.
     - major
     - Two buffers with wide pairs in moderate inversion and rppd for range (fdb_in and
       fdb_out); tails at 0.3 V or more at 2.7 V.
     - fdbcm on both buffers and thd at every corner. CI run: fdb_cmgain -20.7 to -28.1 dB, met
       at every corner (both buffers,
       schematic), and tail_min_v of op-amp 2 0.32 V at slow_cold and 0.38 to 0.39 V
       elsewhere, at 2.7 V.
   * - R12
     - At slow_cold and 2.7 V op-amp 2's Z swings +-0.556 V differential at a 1 Vpp output,
       where the first cut's output buffer steers fully (-29 dBc at the output).
     - major
     - fdb_out sized for a full-steering range of about +-0.7 V (192/1 um pairs, split 60 uA
       tails, 5.7 kOhm halves).
     - thd at every corner. CI run: thd at 2.7 V -53.9 dBc at tt, -55.2 at slow_hot, -45.7 at
       slow_cold and -53.3 at fast_cold, met (0.7 dB of margin at slow_cold).
   * - R13
     - The first cut's nine short cmc units per gate node gave 34 % of the filter's noise
       power at tt, more than the pairs.
     - major
     - Quiet loads: long degenerated PMOS sources, cmc steering a quarter in fdb_in. fdb_out
       keeps more cmc units, because its noise is divided by the gain ahead of it.
     - noise at every corner, and the breakdown by block in the design notes. CI run:
       noise met at every corner (26.5 to 42.2 nV/rtHz); fdb_out gives under
       0.5 % of the noise power (schematic).
   * - R14
     - For a given range a pair's noise power goes as kT times range over tail current, so
       4 pF and 9.3 kOhm left the op-amps about 11 nV/rtHz each at tt, under what fdb_in
       alone needs.
     - major
     - Larger unit capacitors and a smaller R; fdb_in on 140 uA tails with 1.0 kOhm halves.
     - noise at every corner. CI run: noise 32.9 nV/rtHz at tt and 42.2 at slow_hot (see R8).
   * - R15
     - Peaking of 0.45 to 0.53 dB put the 1 MHz transient gain at 8.46 dB at slow_hot,
       0.04 dB inside the main_gain row.
     - major
     - Peaking at most 0.3 dB at every corner. The plan asked for it from op-amp bandwidth;
       the design takes it from a lower K2 with section 1 carrying the gain (C1 at 0.9 of
       Cg), because the differential loop needed 4 pF at Z (see the design notes).
     - peaking and main_gain at every corner. CI run: peaking 0.22 to 0.30 dB (0.304 at
       slow_hot, 0.004 dB over the 0.3 dB aimed at, with the knee sharpened for the 10 MHz
       rejection) and main_gain 8.27 to 8.36 dB at every corner, met.
   * - R16
     - A return ratio that crosses unity three times, as the X loops do through the
       Sallen-Key path, can have its worst margin at an earlier crossing than the last.
     - major
     - The worst margin over every unity crossing.
     - stb and corestb. Built; the method gives the last-crossing figure on a loop with one
       crossing (design run). CI run: core_pm_cm 64.3 (fast_cold) to 71.3, set by the O loop,
       with the Z loop at 88.2 to 103.3 degrees, met.
   * - R17
     - The first cut oscillated in common mode while the supply passed 1.6 to 2.2 V, so the
       1 ms ramp of startup stopped at its point limit and gave no figure.
     - blocking
     - The bias released only above a supply threshold with hysteresis (uvlo), after the
       fixed-supply runs showed the band.
     - startup with every case complete, the start-up fault, and the fixed-supply runs
       (make supply). The fixed-supply runs at tt and slow_hot are in the design notes, made
       on the netlists before the clamp changes and the integrator floors. CI run: startup is
       open on the extracted core (see R5).
   * - R18
     - The noise budget of the passive parts was scaled from the first cut's 8.14 kOhm, so
       slow_hot would read 49.6 to 50.2 nV/rtHz.
     - major
     - 7.5 pF unit capacitors and R of about 5.0 kOhm; the design has 3.9 to 4.3 kOhm (see the
       design notes). One rppd alone against 4kTR at tt and slow_hot.
     - noise at every corner and the rppd_noise row (one rppd's .noise over 4kTR). CI run:
       noise met at every corner; the rppd_noise row gives 4kTR within 0.01 % at tt
       and slow_hot.
   * - R19
     - Split tails in fdb_in would put each sink's noise into the differential path as
       i·R/2, 5.0 nV/rtHz more at the input.
     - major
     - fdb_in feeds each pair from one sink at the midpoint of two R/2 halves; fdb_out keeps
       split tails.
     - the noise breakdown by block in the design notes (schematic: fdb_in of op-amp 1 gives
       17.6 nV/rtHz at tt and 23.2 at slow_hot at the filter's input) and noise at every
       corner.
   * - R20
     - With X or O near 0 V the feedback pair's sinks leave saturation and the buffer holds
       its output at vss; every start passes through that state.
     - major
     - A clamp in each buffer that sinks more than the pair current from each gate node while
       the feedback pair's tail is about 0.15 V low, and is off in normal operation.
     - the fourth startup case (bias running, X and O held at 0 V by switches of the
       testbench until 10 ns). CI run: the case is part of startup (see R5); on the schematic the fourth case started
       in 2.0 us at tt, and on the drawn core at slow_cold it still cycled after the clamp and
       anti-windup changes (design runs, see the design notes). The clamps were later replaced
       by catch devices, see R23.
   * - R21
     - A split-tail source follows its gate, so at the peaks of a 1 Vpp output at slow_cold
       the low device's source falls about 0.19 V below its quiet value.
     - major
     - tail_min_v, the lowest tail voltage of op-amp 2's fdb_out over the last cycle, at
       least the sink's Vdsat + 50 mV; fdb_out's sinks at a Vdsat of 0.2 V or less.
     - tail_min_v of the thd testbench. CI run: 0.32 V at slow_cold against a Vdsat + 50 mV of 0.25 V or less, met.
   * - R22
     - A trip point set by one gate-source voltage moves about 0.3 V between slow_cold and
       ff at 125 C, which the 2.2 to 2.6 V window cannot hold.
     - major
     - The supply threshold on the kit's HBT (a bandgap comparator of two npn13G2).
     - the fixed-supply runs (make supply) and startup at every corner. The threshold rises at 2.42 to 2.48 V and falls at 2.30 to 2.37 V (design
       runs of the cell alone). At tt the band without the threshold tops out at 2.4 V, so the
       falling edge is below the 2.5 V asked for; see the design notes. Open.
   * - R23
     - The cut-off state (a buffer's pairs off, X or O at a rail) was not excluded: each
       gate node then took in more than it passed on, both clamps compared one tail with
       the other, and the Z replicas copied a gate voltage rather than a current.
     - blocking
     - A catch on every tail that passes the tail's current to both pair drains once the
       tail falls (fdb_in: switched by a comparator; fdb_out: a diode-referenced NMOS), no
       clamps, and limits on the Z replicas' cascode gates from X.
     - cmsweep and the row cm_hold (the project's own, at most 50 mV). Before the change
       (netlists of 77e18f7): 338 mV for fdb_out at tt, fdb_in jumping about 985 mV at
       0.75 V of input common mode, no figure elsewhere. After (buffers' schematics): 1.61 mV
       at tt, 5.29 at slow_hot and 1.24 at fast_cold; at slow_cold the sweep of fdb_in stops where
       neither Newton nor gmin stepping finds the next point (``signoff sim`` of cmsweep).
       Open at slow_cold.
   * - R24
     - Outside about +-0.3 V the clamps made each buffer follow its input common mode and
       closed the X, Rf, Z, O loop; the X loop could carry common-mode current through Rf
       that Z had to absorb.
     - major
     - No relative clamps; the X loop compares X with the O loop's own average (ocm_level).
     - zsweep (benches/states.toml, outside CI). Before: O2 moved 272.8 mV at slow_hot, no
       figure at the other corners. On the new netlists only design runs of the schematic
       were made: O moved under 5 mV at tt and slow_cold for -150 to +150 uA into Z.
       zsweep itself was not run again.
   * - R25
     - ngspice's fallback operating point is a fixed-time dead start, and fdb_in took about
       4 us to leave the cut-off state; the guesses came from tt at 27 C only.
     - major
     - Followers on fdb_in's two bias lines behind their filters; guesses at three
       processes and two supplies, chosen in the deck by the kit's mobility parameter; every
       finger drawn at the schematic's width (the wider fingers had moved fdb_in's tails by
       10 % at ff, -40 C, which left fast_cold without an operating point).
     - deadstart (outside CI). Before: 3.69, 4.76, none and 3.27 us. After: design runs of
       the schematic released from X and O at 0 V settle in 1.5 to 2.3 us; deadstart itself
       was not run again. The filter's ac, noise, iq, stb, thd and tran testbenches and
       corestb solve by Newton at every corner on the extracted core (``signoff sim`` and the
       CI run of 4244390, no fallback note for them). psrr samples solved by Newton: 22 of 30
       at tt (45.5 dB or more), 2 of 30 at slow_hot, 15 of 30 at slow_cold, 19 of 30 at
       fast_cold (``signoff sim`` of psrr at each corner); the others give no figure. At
       slow_hot the failing samples never leave Newton's phase with the guesses held (design
       notes). Open for the mismatch samples.
   * - R26
     - The integrators wound to a floor at full output, with no ceiling.
     - major
     - Bounded integrators: a degenerated pair on its own tails against a replica level,
       0 to 6 uA into the cell's output, with a floor and a ceiling from the same replica.
     - windup (outside CI). Before: excursions of 1297 to 1776 mV, back within 20 mV only at
       slow_hot. Not run again on the new netlists. startup (2.7 V, -40 C, every corner): the
       dead start stopped at 0.98 us with a timestep too small at a relative tolerance of
       1e-3 and runs through at 1e-4; the figures are in the README's results table. The
       release of X and O from 0 V is now its own row (release, the project's own, at most
       20 us), so that the start-up testbench fits its run time. The dead start spends about
       2 of its 2.9 us with Z at the lower rail (design notes).
   * - R27
     - The supply threshold releases every power-up from the cut-off state and falls inside
       the oscillation band; abp's sink is in triode near the release.
     - major
     - abp driven by a follower from a replica drain of its own (netlist/bias.sp). The
       threshold itself is unchanged.
     - the supply-sweep and make supply runs were not made on the present netlists (pending
       rows supply-threshold and supply-slow-hot). abp's follower: within 13 mV of its former
       values from 2.7 to 3.6 V at the four corners (design runs of the cell alone).
   * - R28
     - The stopband comes back up to -37 dB at 40 MHz.
     - major
     - Taken up after this work (the stopband row).
     - not built yet.
   * - R29
     - Run time was bounded by seconds, not by counts.
     - major
     - No minutes overrides; the start-up cases bounded by points and stopped at the first
       case that does not settle; the step testbench shortened to 330 ns a case; stb at 25
       points a decade; iq and offset from the operating point.
     - the fresh-clone runs of 2288a92 and 4244390 were stopped in the psrr samples, 8 of
       which ran for over 13 minutes each in ngspice's transient fallback: the optran line
       meant to cut it short had selected it. A step of 0 now deselects it, and the 30 tt
       samples take 2.2 minutes (``signoff sim`` of psrr at tt). The fresh-clone CI run of
       0038c00 finished in 4082 s; the start-up testbench took about 25 minutes a corner and
       was cut off at 30 at fast_cold. Open for the 30 minutes asked.
   * - R30
     - Benches passed on dead or half-started circuits.
     - major
     - benches/state.inc: every filter testbench prints vdd, vcm, the six common modes and
       each op-amp's supply current at its operating point and gives no figure unless vcm is
       within 10 mV of vdd/2, every common mode within 40 mV of vcm and each supply current
       within 0.8 to 1.8 mA, and none of them moves in a 200 ns transient run from the point
       with no stimulus (under 2 mV and 20 uA); fdbcm, cmsweep and fdbstep check their
       buffers alone the same way, and fdbcm's and fdbstep's loads now end on a copy of vcm.
     - the testbenches' state lines in every run.log. A DC point moved under 0.01 mV in that
       check, a transient-fallback point of a psrr sample 1271 mV (``signoff sim`` of offset
       at tt). The two-tone testbench ran the check with its tones on and refused every point
       in the CI run of 0038c00; the tones now start after the check (design notes).
   * - R31
     - A power-up at fast_cold can end in a sustained common-mode cycle.
     - blocking
     - fdb_out's pair drains sit a fixed drop under vdd/2, so its feedback pair stays saturated.
     - powerup (own row), every corner: met, 0.15 to 4.8 mV (``signoff sim``).
