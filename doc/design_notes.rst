Design notes
============

kawlpf follows the fully differential current feedback op-amp and the Sallen-Key section of
Mahmoud and Awad, "Fully Differential CMOS Current Feedback Operational Amplifier" (Sections 2
and 3.2). These notes record every change from the published circuit with its reason, and each
design failure met on the way with its cause and fix.

Every figure here is from the schematic (kit transistors and passives, estimated wire loads),
at tt (3.3 V, 27 C) unless a corner is named, and comes from one of these runs:

.. list-table::
   :header-rows: 1

   * - run
     - what it is
   * - CI run
     - ``signoff run signoff/kawlpf.toml`` on the present netlists, 2026-12-24; the same run
       that continuous integration makes, and the run of the README's results
   * - named ``signoff sim``
     - the command given beside the figure, on the present netlists unless the entry says
       that a copy was modified
   * - design run
     - ngspice runs of block testbenches and of earlier netlists made while designing. The
       project does not keep them, so their figures describe the circuit as it was then and
       cannot be repeated from the project as it stands

Changes from the published circuit
----------------------------------

Single supply
   The published circuit runs from +-1.5 V with its common mode at 0 V. kawlpf runs from one
   supply of 2.7 to 3.6 V, and every common-mode loop compares against vcm, which the system
   supplies at mid-rail. The testbenches make vcm with a divider of vdd (20 kOhm each side,
   20 pF), so supply ripple reaches the filter as common mode, as it will in use.

3.3 V devices
   A class-AB stack of a pair, a cascode, a floating level shift and the output devices does
   not fit in 1.2 V, so every transistor is an sg13_hv device. At 2.7 V and mid-rail input the
   input pairs of the buffer leave about 0.3 V for their tails (0.31 V at tt and -40 C, design
   run), the tightest headroom in the design.

The buffer
   fdb is the differential-difference arrangement of equations 1 to 3: an input pair and a
   pair fed back from the outputs, drains cross-combined, so only the differential output is
   enforced. Its common-mode gain from input to output is held at -20 dB or less by a row of
   the project's own (fdb_cmgain). Cascodes were added on the pair drains, the loads and the
   floating sinks to reach a loop gain of about 67 dB (design run of the buffer alone), and the compensation capacitors return
   to the cascode sources rather than the output gates.

Level-shift bias
   Equation 4 takes the level-shift current from the supply, which would spread over ten times
   between slow_cold and fast_cold. The floating devices (M9, M10, M13, M14) instead carry a
   current set by the buffer's loads and a sink of two nbias units, and their gates (abn, abp)
   come from translinear replicas of the output and floating devices in the bias cell.

Bias cell
   Ideal bias currents are replaced by a constant-gm reference on an rppd resistor (10 uA unit
   currents, with nbias and pbias exactly the gates of the unit devices), a start-up branch that
   pulls pbias down while the cell is off, and the class-AB replicas. Each op-amp has its own
   cell. The start-up branch draws 0.2 uA once the cell runs (design run of the bias cell).

Common-mode feedback
   The published CMFB compares a resistor average against vcm. Here each cmfb senses through
   PMOS followers (no load on the high-impedance Z nodes), averages with 195 kOhm rppd
   resistors (by calculation 1.5 uA at 0.6 V differential, a third of the follower current) bypassed by
   300 fF, and delivers a current. A degenerated pair sets the loop speed and an integrating
   path removes the static error. Its output is the gate of a diode whose current the buffers
   and the Z mirror copy with short (2 um by 0.5 um) PMOS units.

X-to-Z mirror
   The published FDCFOA copies the input buffer's output current with plain mirrors. Here the
   replicas are cascoded, so the Z node reaches 3 MOhm per side and Rz/Rf exceeds 300 (design
   run). The Z
   common mode has its own loop with four cmo units and 50 uA sinks.

Compensation at Z
   3 pF (cap_cmim) from each Z node to vss sets the current feedback loop crossover near
   1/(2 pi Rf Cz). Rf and Cz are the same rppd and cap_cmim as the filter's R and C, so the
   op-amp bandwidth tracks the filter's corner over the resistor and capacitor corners. The
   capacitors also keep the Z common mode stiff where the common-mode rejection of the output
   buffer falls off.

Riso
   250 Ohm of rppd per side between op-amp 2's outputs and outp/outn, after Rf and C1, keeps
   the ADC's 3 pF out of the op-amp loop.

Gain resistors
   The gains are set by Rf = 1.2 kOhm and Rg. Two effects move them from the ideal 1.152 and
   2.235. The X pin shows about 100 kOhm per side (design run), because the output devices of the input
   buffer see the X swing on their drains while the cascoded replicas do not. And the op-amp's
   finite bandwidth raises the Q of section 2. Rg is sized for K1 = 1.249 and K2 = 2.062 with
   the 100 kOhm included. Their product keeps the passband gain at 8.21 dB, and the lower K2
   brings the peaking down to 0.45 dB. The Sallen-Key resistors (8.14 kOhm, the first one
   100 Ohm less for the source) centre the -3 dB frequency at 4.266 MHz. These three figures
   are from the ac testbench in the CI run.

Design failures
---------------

Unless an entry names another run, its figures are from design runs on the netlists of that
time.

The filter's operating point did not solve
   Cause: gmin and source stepping do not find the working state of the class-AB buffers,
   which also have a state with both pairs cut off. Fix: ``scripts/make_nodeset.py`` powers
   the filter up in a transient at 2.7 and 3.6 V, solves the operating point from where the
   transient ends, and writes guesses linear in vdd for every node (benches/nodeset*.inc).
   The script refuses a solution whose common modes are not near vdd/2.

Gain 0.14 dB high
   Cause: the 100 kOhm per side that the X pin shows (see Gain resistors). Fix: Rg sized
   with it.

The filter oscillated in the transient
   Cause: with only parasitic capacitance at Z the current feedback loop crossed far above the
   buffers' bandwidth; the transient gave 13.4 dB of gain and 10 dB of rejection while the AC
   response looked clean. Fix: 3 pF from each Z to vss.

Common-mode error of 30 to 90 mV
   Cause: the cmfb output was a proportional current. The buffer's node currents shift by a few
   per cent with supply (its tails sit near 0.3 V at 2.7 V), and 70 uS of loop transconductance
   turns that into tens of mV. Fix: the integrating path in cmfb; the common modes now sit
   within 3 mV of vcm from 2.7 to 3.6 V.

Common-mode limit cycle at power-up
   Cause: a rail-to-rail common-mode oscillation of the single op-amp near 3 to 8 MHz, from
   two things. Five of the ten load units of each buffer node were fixed, which is more than the
   floating sink can take with both pairs cut off, so the outputs could hold at a rail. And the
   cmo node carried 18 large (8 um by 2 um) units per buffer, which put its pole near 7 MHz,
   inside the loop. Fix: one fixed unit and nine cmo units per node, so cmo alone can pull the
   outputs back from either rail, and short cmo units, which move that pole above 100 MHz.

Integrator out of range
   Cause: the first integrating path drove an NMOS sink whose gate had to sit near 1.2 V, while
   the integrator's input common mode follows vdd/2; its pair ran into triode and the error
   stayed at 22 mV. An NMOS sink that adds current to the output diode also put a floor under
   cmo, which brought the rail state back. Fix: a degenerated PMOS that takes current away
   from the output diode, whose range starts at zero at every supply.

Slow Z common mode
   Cause: with one cmo unit the Z loop crossed near 200 kHz and settled 26 to 37 mV high after
   20 us. Fix: four cmo units and 50 uA sinks.

Peaking of 0.9 dB
   Cause: with 4 pF at Z the op-amp bandwidth raised the Q of section 2. Fix: 3 pF, and K2
   lowered (see Gain resistors). 2 pF gave 44.5 degrees in the differential loop of op-amp 2.

Phase margin above 360 degrees
   Cause: the return ratio at the X pins includes the Sallen-Key path through C1 and its
   phase turns counter-clockwise, so an unwrapped phase gave 390 to 450 degrees. Fix: the
   stability testbench gives the angle between the loop gain at its last unity crossing and
   -1, and a loop whose gain stays below unity prints 180.

Dead start held no bias net
   Cause: with .ic on the bias nets, the constrained operating point did not converge, and
   ngspice's transient operating point then dropped the .ic, so the dead start began in the
   working state and showed 0 us. Fix: the dead start steps vdd to its final value in 10 ns
   from the unpowered state. A 1 ns step stopped with a timestep too small at the series node
   of a cap_cmim.

The 1 ms ramp stopped near vdd = 1.3 V
   Cause: a timestep too small at the default tolerance. Fix: reltol of 1e-5 in the start-up
   testbench.

A nodeset on a net that a testbench does not have is an error
   Fix: the joined control nets of fdcfoa.sp are in their own include
   (benches/nodeset_joined.inc), which the testbenches with their own fdcfoa leave out.

The filter oscillates while vdd passes 1.6 to 2.3 V (open)
   Cause: the tails of the buffer's pairs sit at vcm minus the pair's gate-source voltage,
   0.54 V at 3.3 V but 0.31 V at 2.7 V and 0.13 V at 2.2 V, with a vdsat of 0.23 V (tt and
   -40 C, operating points of the filter solved outside the testbenches). As they leave
   saturation the buffer's common-mode gain rises, and with it the in-phase loop through the
   X pins. The table is at tt and 27 C.

   .. list-table::
      :header-rows: 1

      * - vdd
        - fdbcm cmgain_db
        - stb inphase_x1_db
        - stb pm_cmx1_deg
      * - 3.6 V
        - -30.9
        - -5.5
        - 90.6
      * - 2.7 V
        - -14.9
        - +16.7
        - 84.3
      * - 2.2 V
        - not run
        - +8.2
        - 11.9

   The runs are ``signoff sim signoff/kawlpf.toml fdbcm --corner tt --at vdd=2.7,3.6`` and
   the same for stb with ``--at vdd=2.2,2.7,3.6``. The in-phase peak lies near 1.9 MHz.
   Transients of the filter at fixed supplies, made outside the testbenches from the
   startup deck, show a common-mode oscillation of 3 to 15 MHz and up to 1.8 V peak to peak
   at 1.6, 1.8 and 2.2 V. At 1.45 V (bias not yet up) and at 2.4 V they are quiet. The slow
   corners at 2.7 V miss fdb_cmgain and the in-phase rows for the same reason.

   The three attempts below are runs of the fdbcm and stb testbenches (``signoff sim``) on
   modified copies of fdb.sp and cmfb.sp, none of which was kept.

   First attempt: tails at a quarter to an eighth of the unit current density (256 um by
   2 um, 64 um by 1 um, 128 um by 1 um, 64 um by 0.5 um) fed from a diode of their own, in
   saturation down to 2.2 V. At tt fdbcm gave -3.5 to -9.5 dB, and -10.1 to -15.8 dB with
   2 pF on the tail gate, against -28.4 dB; the first of them peaked near 10 MHz. The larger
   tails' drain capacitance and their coupling to the tail gate are the likely reasons, and
   the change was not kept.

   Second attempt: more proportional gain in cmfb, with the pair's degeneration cut from
   105 kOhm to 52 and 26 kOhm. At slow_hot fdbcm gave -6.4 and +1.5 dB (from +2.4 dB), while
   the common-mode loops lost margin (pm_cmo2 34 and 19 degrees, pm_cmx1 54 and 41 degrees),
   so this was not kept either.

   Third attempt (at slow_hot also with ``--at vdd=2.7``): longer tails on nbias (64 um by 4 um and 128 um by 8 um, the same
   current density) and wider tails with a decoupled gate of their own. At slow_hot and
   2.7 V fdbcm gave +6.0, +5.1 and -1.4 dB, and at tt -25.9, -21.0 and -20.6 dB, so none
   was kept. With both tails replaced by ideal 80 uA sources, as a diagnosis only, fdbcm at
   slow_hot gives -35.2 dB, and with only the feedback tail ideal -5.5 dB. The tails are
   therefore the cause. Longer or wider tails made it worse, which points at their drain
   and gate capacitance as well as their output resistance. The feedback
   pair's tail follows the output common mode, so it also closes a positive common-mode
   loop that cmfb must outweigh. The fix needs tails that keep their impedance at 0.15 to
   0.3 V, or more headroom for them, and belongs with closing the corners.

   Meanwhile the start-up testbench limits each case by its count of time points. The
   1 ms ramp reaches its limit where the oscillation begins (vdd = 1.57 V at tt), so the
   startup row has no figure yet.

Continuous integration stopped after 2198 s
   Cause: three things. The 1 ms ramp of the start-up testbench ran into the 30 minute limit of
   a run, for the reason above. The raw-file test of scripts/response.py named its vector
   v(vout), while ngspice writes vout. And signoff/pending did not exist yet. Fix: the point
   limits of the start-up testbench, the test's vector named vout, and the pending list. A
   fresh clone now passes in 632 to 735 s (CI runs of 2026-12-24).

Looser tolerances do not carry the 1 ms ramp
   Cause: at reltol of 1e-3 and 1e-4 the ramp stopped with a timestep too small at vdd =
   0.78 V and 1.27 V (design runs of the start-up testbench, tt, -40 C). Fix: reltol stays at
   1e-5, and the point limit bounds the run time instead.
