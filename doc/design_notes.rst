Design notes
============

kawlpf follows the fully differential current feedback op-amp and the Sallen-Key section of
Mahmoud and Awad, "Fully Differential CMOS Current Feedback Operational Amplifier" (Sections 2
and 3.2). These notes record every change from the published circuit with its reason, and each
design failure met on the way with its cause and fix.

Each op-amp is one drawn core (fdcfoa_core: both buffers, the X-to-Z mirror, three cmfb cells,
the bias cell and the supply threshold), and the filter's testbenches run on its extracted
netlist (capacitance only). A figure here is from the extracted core unless it says
schematic, at tt (3.3 V, 27 C) unless a corner is named, and comes from one of these runs:

.. list-table::
   :header-rows: 1

   * - run
     - what it is
   * - CI run
     - ``signoff run signoff/kawlpf.toml`` and ``signoff run signoff/fdcfoa_core.toml`` in the
       fresh-clone CI run of 2026-12-24 on commit 91b6b2c, before the Z loop's own cmfb cell,
       the HBT guesses and the new compensation; entries written before those changes cite it
   * - CI run of 3b2f446
     - the same commands in the fresh-clone CI run of 2026-12-24 on commit 3b2f446, before
       the start-up changes, the integrator floors and the present network; entries written
       before those changes cite it
   * - final CI run
     - the same commands in the fresh-clone CI run of 2026-12-25 on commit d572813, whose
       circuits and testbenches the present sources keep; the runs of the README's results
   * - CI run of 4244390
     - the fresh-clone CI run of 2026-12-25 on commit 4244390 (the present circuits), which
       signed off fdcfoa_core and was stopped in the filter's psrr samples; its ac, noise and
       thd runs and 22 tt psrr samples finished
   * - CI run of 0038c00
     - the fresh-clone CI run of 2026-12-26 on commit 0038c00 (4082 s), the present circuits
       and every testbench but the two-tone one, which was mended after it
   * - named ``signoff sim``
     - the command given beside the figure, on the present sources unless the entry says
       that a copy was modified
   * - design run
     - ngspice or ``signoff sim`` runs made while designing, on sources of that time or on
       modified copies. The project does not keep them, so their figures describe the
       circuit as it was then and cannot be repeated from the project as it stands

Changes from the published circuit
----------------------------------

Single supply
   The published circuit runs from +-1.5 V with its common mode at 0 V. kawlpf runs from one
   supply of 2.7 to 3.6 V, and every common-mode loop compares against vcm, which the system
   supplies at mid-rail. The testbenches make vcm with a divider of vdd (20 kOhm each side,
   20 pF), so supply ripple reaches the filter as common mode, as it will in use.

3.3 V devices
   A class-AB stack of a pair, a cascode, a floating level shift and the output devices does
   not fit in 1.2 V, so every transistor is an sg13_hv device. The buffers' pairs are wide
   devices in moderate inversion, so their tails keep 0.3 V or more at 2.7 V (tail_min_v of
   the thd testbench).

The two buffers
   The published circuit uses one buffer for both places. kawlpf has two, sized apart
   (netlist/fdb_in.sp and netlist/fdb_out.sp). Both are the differential-difference
   arrangement of equations 1 to 3: an input pair and a pair fed back from the outputs, drains
   cross-combined, so only the differential output is enforced. Their common-mode gain from
   input to output is held at -20 dB or less by a row of the project's own (fdb_cmgain).
   Cascodes sit on the pair drains, and the compensation capacitors return to the pair drains.

   fdb_in drives X. Its pairs are 128/1 um devices in moderate inversion, and each pair is fed
   from one cascoded 140 uA sink at the midpoint of two 1.0 kOhm rppd halves, so the sink's
   noise stays common mode. The gate nodes take their current from long, degenerated PMOS
   sources whose gate comes from a replica, and cmc steers a quarter of the replica current.
   The output devices run at 40 uA, beside their Z replicas in xzmirror.

   fdb_out drives O. Its pairs are 192/1 um devices with split tails (a 60 uA sink for each
   device, two 5.7 kOhm halves of rppd between the sources), so the full-steering range is
   about +-0.7 V. Each gate node has a degenerated 60 uA PMOS source and eight cmc units
   (80 uA), so here cmc steers more than half of the node current. The output buffer's noise
   is divided by the gain ahead of it (under 0.5 % of the filter's noise power in the
   schematic runs below), and the larger share keeps the gain of the O loop. The output
   devices run at 80 uA for the ADC load. The pair cascodes' gate sits a fixed drop under
   vdd/2, so the pair drains follow the output common mode over supply (see A power-up at
   fast_cold ended in a common-mode cycle).

   Neither buffer has a start-up clamp. With X or O near vss a feedback pair is cut off, its
   gate nodes take in more than they pass on, and the NMOS output devices would hold the
   output low. The published circuit has no such state to leave because its supplies are
   symmetric about the common mode. The first cut compared one tail with the other, which did
   nothing with both pairs off (design review, R23), so each tail now has a catch of its own.
   In fdb_in a PMOS comparator (16/1 um against 1/1 um, 0.5 uA feed) watches each tail
   against its sink's drain, and once the tail falls below it two NMOS (16/1 um) pass that
   tail's current to both pair drains, which frees the gate nodes whatever the pairs do. In
   normal operation the comparator holds the catch gates at vss and they leak picoamperes. In
   fdb_out an NMOS (12/1 um) from each split tail to its drain turns on once the tail falls
   about 0.3 V under a diode reference (0.5/1 um on 100 kOhm at 2.5 uA). It leaks up to
   3.5 uA at slow_hot, into the drain that the same tail feeds.

   fdb_in's tails are cascoded (224/0.5 um sink and cascode, wide-swing reference), and its
   two bias lines, the pair cascodes' gate and the tail cascodes' gate, are driven by
   followers behind their filters (5 uA, 2 pF). A dead start then brings both lines up in
   well under 1 us, where the filters alone took about 2 us through 1 MOhm (design review,
   R25).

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
   abp sits near 0 V at the threshold's falling edge on the slow corners, too low for any
   sink, so the PMOS replica's drain is a node of its own, held by its sink, and an NMOS
   follower drives abp from it. The replica is a quarter wider for the 0.6 V less across it,
   which keeps abp within about 13 mV of its former values from 2.7 to 3.6 V at the four
   corners (design runs of the cell alone, schematic).

Supply threshold
   The bias cell releases its currents only above a supply threshold with hysteresis
   (netlist/uvlo.sp), because the filter oscillated in common mode while the supply passed
   1.6 to 2.3 V (see Design failures). A bandgap comparator of two npn13G2 (one and eight
   emitters) on long rppd dividers compares a fraction of vdd with its own reference, and two
   inverters give enable and enable_b, which hold both bias gates at zero current below the
   threshold. The threshold rises at 2.42 to 2.48 V and falls at 2.30 to 2.37 V over the four
   corners (design runs of the cell alone on the schematic).

Common-mode feedback
   The published CMFB compares a resistor average against vcm. Here each cmfb senses through
   PMOS followers (no load on the high-impedance Z nodes), each two half units in series at
   2.5 uA, so the sensing pair stays saturated with its input at vdd. It averages with
   390 kOhm rppd bypassed by a small capacitor and delivers a current. A degenerated pair sets
   the loop speed and an integrating path removes the static error. Its output is the gate of
   a diode whose current the buffers and the Z mirror copy with short (2 um by 0.5 um) PMOS
   units. The Z loop has a cell of its own, cmfb_z, with a quarter of the pair's degeneration
   (26 kOhm against 105 kOhm), see The Z loop loses its margin to wiring.

   The integrating path is bounded. An NMOS pair (4/1 um, 300 kOhm degeneration, two 1.5 uA
   tails) compares the integrator with a replica level (a PMOS diode of 1.6/2 um at 1 uA),
   and the side it dumps is mirrored two to one into the output, so the integrator can move
   the cell's output by 0 to 6 uA and no more. A floor NMOS and a ceiling PMOS, both gated
   from the same replica, hold the integrator near its working level on both sides (design
   review, R26). The replica is the reference's own, not the integrating diode: with the
   diode as reference the O loop lost 23 degrees (design runs of stb).

   The X loop compares X's common mode with the O loop's averaged O (ocm_level) rather than
   with vcm, so it never drives a common-mode current through Rf that Z would have to absorb
   (design review, R24).

X-to-Z mirror
   The published FDCFOA copies the input buffer's output current with plain mirrors. Here the
   replicas are cascoded, so Rz/Rf exceeds 300 (design run). The Z common mode has its own
   loop. An offset sink takes three quarters of a cmo unit before the sink diode sees it, so a
   quarter of the unit swings the Z sinks by their full value, four times the gain of a plain
   mirror without more sink current. Each replica's cascode gate is fed through 100 kOhm from
   a shared line, and a PMOS and an NMOS follower from X pull it down or up once X falls
   under about 0.85 V or rises over vdd - 0.8 V. A replica then cannot sink or source more
   than its output device carries, which is what pulled Z down with X at a rail (design
   review, R23).

Compensation at Z
   4 pF (cap_cmim) from each Z node to vss sets the current feedback loop crossover near
   1/(2 pi Rf Cz). Rf and Cz are the same rppd and cap_cmim as the filter's R and C, so the
   op-amp bandwidth tracks the filter's corner over the resistor and capacitor corners. The
   capacitors also keep the Z common mode stiff where the common-mode rejection of the output
   buffer falls off.

Riso
   250 Ohm of rppd per side between op-amp 2's outputs and outp/outn, after Rf and C1, keeps
   the ADC's 3 pF out of the op-amp loop.

Gain resistors and the network
   The gains are set by Rf = 1.5 kOhm and Rg. The X pin shows about 100 kOhm per side (design
   run), because the output devices of the input buffer see the X swing on their drains while
   the cascoded replicas do not, so Rg is sized with it. The op-amps' finite bandwidth raises
   the Q of both sections. Section 2 takes most of it out with a lower gain (K2 = 1.95
   against the ideal 2.235), and section 1 carries the gain that section 2 gives up (K1 = 1.34
   against 1.152), with its C1 at 0.9 of Cg (6.75 pF against 7.5 pF). The other six
   capacitors are 7.5 pF units. The Sallen-Key resistors are 4.32 kOhm in section 1 (the
   first one 100 Ohm less for the source) and 3.91 kOhm in section 2, which centre the -3 dB
   frequency at 4.265 MHz with 8.20 dB of gain and 0.26 dB of peaking (design run of the AC
   testbench at tt). The knee is kept a little sharper than the flattest response for the
   10 MHz rejection at fast_cold (see The 10 MHz rejection at fast_cold). Rf was 1.2 kOhm
   until the differential margins on the drawn core asked for 1.5 kOhm (see Differential
   margins on the drawn core).

The drawn core
--------------

layout/fdcfoa_core.py draws fdcfoa_core from the block netlists with the kit's PCells and
writes the LVS schematic and the testbenches' guesses beside the GDS (``make layout``). Rows
run from the top edge down: the integrator and edge capacitors, the Z mirror and its cmfb,
fdb_out, fdb_in, then the bias cell and the supply threshold. Z's consumers sit right under Cz.
Metal2 runs up from the devices to one metal3 track per net in the channel above each row, and
metal4 spines join the rows at a pitch of 1.6 um. The matching follows the plan's table.

.. list-table::
   :header-rows: 1

   * - group
     - arrangement
   * - each buffer's four pair devices
     - ABBA over BAAB in two rows, dummies at both ends
   * - degeneration halves
     - interleaved, cut along their width into parallel pieces
   * - tail sinks and cascodes
     - mirrored per gate
   * - loads and cmc units (fdb_out), sources and cascodes (fdb_in)
     - interdigitated, dummies at the ends
   * - fdb_in's output devices and their Z replicas
     - side by side, same orientation
   * - cmfb averaging resistors
     - sp sn sn sp
   * - the supply threshold's HBTs
     - side by side in their own tie ring, resistors interleaved

cmfb's followers sit side by side, each in its own well, since each has one finger. A MIM above
the kit's largest (5625 um2) is drawn as equal units in parallel. Resistors longer than 50 um
are folded while the centre line that LVS reads stays within 0.8 % of the simulated length,
and cut in series beyond that; each junction is labelled. Every MOS is drawn with the
schematic's ng, each finger at the schematic's width, since Magic gives one extracted device a
finger and the model scales with the finger's width; the script stops on a finger over 20 um.
The catch devices, the bias-line followers and the Z replicas' limiters sit in their block's
general rows rather than beside the tails they serve; they carry no current in normal
operation and match nothing. ``layout/rules.py`` checks, on the GDS, that
every N+ area outside NWell lies within 20 um of a substrate tie (LU.b) and the wide-metal
spacing rules. The core passes DRC and LVS (CI run).

The first drawings failed DRC on the largest MIM (MIM.g) and on off-grid metal where a drain
line sat at half of a finger width off the 5 nm grid; the large MIM is now split and every
line and finger snapped to the grid.

Noise by block
--------------

The noise testbench refers the output noise at 1 MHz to the input and its post script
(scripts/noise_blocks.py) sums the per-device densities by block. On the extracted core the
devices carry layout names, so the breakdown below is from the schematic: ``signoff sim
signoff/kawlpf.toml noise`` at tt and slow_hot on a copy of the sources with the core's
schematic, on the network of that time (k1 = 1.38, k2 = 1.89, R 0.7 % under its value
then) (design runs). The present network, with k1 = 1.34 and k2 = 1.95, was not broken down
again; its totals are in the README. The budget lines are those of the plan.

.. list-table::
   :header-rows: 1

   * - block (nV/rtHz at the input)
     - tt
     - slow_hot
     - budget
   * - Sallen-Key resistors
     - 20.6
     - 25.3
     -
   * - Rf and Rg
     - 7.2
     - 9.2
     -
   * - source (100 Ohm) and Riso
     - 2.1
     - 2.5
     -
   * - all passive parts
     - 21.9
     - 27.0
     - 25.7 at tt, 32.0 at slow_hot
   * - fdb_in, op-amp 1 and 2
     - 17.6, 12.8
     - 23.2, 17.0
     -
   * - xzmirror, op-amp 1 and 2
     - 5.6, 3.0
     - 7.1, 3.9
     -
   * - fdb_out, op-amp 1 and 2
     - 1.7, 0.9
     - 2.8, 1.5
     -
   * - cmfb, bias, supply threshold
     - under 0.01
     - under 0.01
     -
   * - both op-amps
     - 22.7
     - 30.0
     - 28 at tt, 37 at slow_hot
   * - filter
     - 31.6
     - 40.4
     - 50 (row)

fdb_in of op-amp 1 is the largest part of the op-amps' noise, as the split of the plan
expected. Its pairs and degeneration halves share it with the sinks, whose noise stays common
mode (R19 of the design review). One rppd alone in .noise gives 4kTR within 0.01 % at tt and
slow_hot (rppd_noise row, CI run), so the resistors' lines are 4kTR at their values.

Crossings outside the four corners
----------------------------------

``make crossings`` runs the shortest testbenches (ac, fdbcm, fdbstep, stb, iq, noise) at
four crossings that the corners leave out: ss at 3.6 V and -40 C with wcs passives
(ss_cold_3v6), ff at 2.7 V and 125 C with bcs passives (ff_hot_2v7), ss at 2.7 V and 125 C
with bcs passives (ss_bcs), and ff at 3.6 V and -40 C with wcs passives (ff_wcs). It was run
once, on the netlists of f3cd1b6 (fdb_in's compensation at 0.8 pF, fdb_out's at 0.26 pF,
Rf 1.5 kOhm), and stopped for want of time after the first stb case; the present netlists
differ in those two capacitors and by 0.6 % in the Sallen-Key resistors, and were not run.
What it gave, failures too:

.. list-table::
   :header-rows: 1

   * - testbench
     - ss_cold_3v6
     - ff_hot_2v7
     - ss_bcs
     - ff_wcs
   * - ac: gain, f3db, peaking
     - 8.20 dB, 3.559 MHz, 0.13 dB
     - no operating point
     - start-up latch (no -3 dB point)
     - 8.20 dB, 3.548 MHz, 0.12 dB
   * - fdbcm: fdb_cmgain
     - no operating point
     - -25.3 dB
     - -25.5 dB
     - -27.2 dB
   * - fdbstep: fdb_overshoot
     - buffers do not respond
     - buffers do not respond
     - buffers do not respond
     - buffers do not respond
   * - stb: worst margins
     - cm 72.0, dm 48.3 degrees; in-phase -14.3 dB
     - not reached
     - not reached
     - not reached

At both 125 C crossings with bcs passives the filter's operating point is not found by
Newton, and the transient fallback either fails or lands in the start-up latch (at ss_bcs
the threshold has released, enable is at 2.70 V, and O2 sits at 0 V; design run of op on a
copy of the ac testbench). fdbstep's op-amps sit in the latch at every crossing. These are
the failures of The filter does not start on the drawn core, and the crossings stay in the
pending list until they are run again with it mended.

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

The filter oscillated while vdd passed 1.6 to 2.3 V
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

   The start-up testbench limits each case by its count of time points, and the 1 ms ramp
   reached its limit where the oscillation began (vdd = 1.57 V at tt), so the startup row had
   no figure. Fix: the supply threshold (see Supply threshold), and the two buffers with their
   tails kept in saturation at 2.7 V (see The two buffers and the entries below). The startup
   row then had a figure at every corner and the planted start-up fault was caught (CI runs
   of 2026-12-24 on the schematic, before the core was drawn). On the drawn core it has none
   again (see The filter does not start on the drawn core).
   The fixed-supply runs (``make supply``, schematic) give the table below: the largest
   peak-to-peak swing of any common mode in the last 4 us of a 15 us transient at each fixed
   supply, as built and with the supply threshold taken out. Only tt and slow_hot were run;
   slow_cold and fast_cold were stopped for time and are not recorded.

   .. list-table::
      :header-rows: 1

      * - vdd
        - tt, as built
        - tt, no threshold
        - slow_hot, as built
        - slow_hot, no threshold
      * - 1.5 to 1.7 V
        - 27 to 181 mV, bias held off
        - under 0.02 mV
        - 11 to 60 mV, bias held off
        - under 0.1 mV
      * - 1.8 to 2.3 V
        - under 4.5 mV, bias held off
        - under 0.06 mV
        - 10 to 14 mV, bias held off
        - under 0.02 mV
      * - 2.4 V
        - 0.29 mV, bias held off
        - 2375 mV
        - 15 mV, bias held off
        - 0.10 mV
      * - 2.5 V
        - 1.7 mV
        - 0.73 mV
        - 0.84 mV
        - 0.81 mV
      * - 2.6 V
        - 0.13 mV
        - 0.14 mV
        - 206 mV (Z of op-amp 2)
        - 206 mV
      * - 2.7 V
        - 0.04 mV
        - 0.04 mV
        - 29 mV
        - 29 mV
      * - 2.8 to 2.9 V
        - 0.05 mV
        - 0.05 mV
        - 2.8 to 4.7 mV
        - 3.0 to 4.7 mV
      * - 3.0 to 3.6 V
        - under 0.07 mV
        - under 0.07 mV
        - 0.10 to 0.83 mV
        - 0.10 to 0.83 mV

   With the bias held off the swing is the drift of floating nets, not an oscillation. At
   tt the filter without the threshold oscillates only at 2.4 V, and the threshold, which
   rises at 2.42 to 2.48 V, keeps it off there on a rising supply. On a falling supply the
   threshold falls at 2.30 to 2.37 V, below the 2.5 V that the band's top plus 0.1 V asks
   for, so the lower edge misses. At slow_hot Z of op-amp 2 swings 206 mV at 2.6 V and 29 mV
   at 2.7 V, above the threshold, where the threshold cannot help. Whether this is a slow
   settling of the Z common-mode loop in the 15 us window or a sustained oscillation was not
   resolved; stb gave the Z loop of op-amp 2 84.7 degrees at slow_hot, 2.7 V (design run on
   the schematic with 3 pF at Z, small signal). Both
   stand in the pending list.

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

Phase margin read at the last crossing only
   Cause: a return ratio that crosses unity three times, as the X loops do through the
   Sallen-Key path, can have its worst margin at an earlier crossing. Fix: the stability
   testbenches (stb, corestb) give the worst margin over every unity crossing, interpolated
   between points. The method was run on a loop with one crossing, where it gives the same
   figure as the last-crossing reading.

Section 1's Rf of 600 Ohm
   Cause: a lower Rf lowers the noise of Rf and Rg but raises the current feedback loop's
   crossover. With the first-cut buffers and 600 Ohm, pm_dm1 fell to 30.5 degrees and the
   in-phase X loop of op-amp 1 rose to +7.2 dB (design run at tt). Fix: Rf stays at
   1.2 kOhm in both sections. The noise row is met without the lower value (31.6 nV/rtHz at
   tt and 40.4 at slow_hot, schematic).

Start-up with X and O held by .ic
   Cause: the fourth start-up case (bias running, vcm and Y settled, X and O of both op-amps at
   0 V) could not be set by .ic. The constrained operating point failed, and the transient
   operating point then dropped the .ic. Fix: switches of the testbench (1 Ohm on) hold X and
   O at 0 V until 10 ns and then open; the case checks that the nets were held and the bias
   running at t = 0.

Supply current 2.69 mA with both new buffers
   Cause: fdb_in on 160 uA tails (501 uA a buffer) and fdb_out on 65 uA a device (495 uA)
   gave 2.69 mA at tt against the 2.6 mA row (design run of the iq testbench with a probe in
   each block's supply). Fix: fdb_in's tails at 140 uA with 1.0 kOhm halves, which keep the
   range, and fdb_out's sinks at 60 uA with 5.7 kOhm halves and eight cmc units. The iq
   testbench then gave 2.57 mA (schematic).

Differential margin of 44.5 degrees with the new input buffer
   Cause: the new fdb_in adds phase inside the current feedback loop, and with 3 pF at Z
   pm_dm1 fell to 44.5 degrees at tt (schematic). First attempt: fdb_in's compensation
   capacitors from 0.6 to 0.8 pF gave 45.1 degrees. Second: Cz of 3.5 pF gave 49.8 and 52.7
   degrees (op-amps 1 and 2). Fix: Cz of 4 pF, 53.4 and 53.3 degrees (design runs of stb at
   tt on modified copies). THD at 2.7 V did not change (-54.9 dBc at tt).

Peaking and gain with 4 pF at Z
   Cause: the lower op-amp bandwidth raised Q, and with the gains of the first cut the
   peaking rose to 0.53 dB. Lowering K2 alone takes the peaking down but also the gain: with
   K1 = 1.32 and K2 = 1.78, 7.31 dB and 0.10 dB (design runs of ac at tt). Fix: section 1
   carries the gain at its own Q, with C1 at 0.82 of Cg (see Gain resistors and the network).
   Note that R is 3.9 to 4.3 kOhm rather than about 5.0 kOhm, because the op-amps' bandwidth
   takes a larger part of the pole than the plan assumed.

Guesses on the extracted core
   Cause: the extracted core is flat, so its nets are named block_net, and the nets between
   the pieces of a resistor cut in series had positional names that no guess reached. On the
   schematic, corestb found its operating point at slow_hot only with guesses on the thermal
   nodes of the supply threshold's HBTs (design run). Fix: ``scripts/make_nodeset.py`` writes the extracted names and the
   thermal nodes, and the layout script labels each junction of a resistor cut in series and
   writes its guess on the straight line between the resistor's ends
   (build/benches/junction_nodeset.inc).

No operating point at slow_hot on the extracted core
   Cause: at ss, 2.7 V and 125 C every Newton, gmin-stepping and source-stepping attempt
   fails on the extracted core, while the schematic converges at once. The same deck
   converges at 100 C in 4 s, at 27 C with ss devices, and through ngspice's transient
   operating point at 3.0 V (66 s) or with tt devices at 125 C (58 s); at 2.7 V the
   transient operating point stopped with a timestep too small. Guesses on every net from a
   solution at 100 C, longer transient ramps, more stepping and HBTs without self-heating did
   not help (design runs of op on copies of the ac testbench). Fix: a shunt of 1 GOhm from
   every node to ground (rshunt) in every testbench of the filter, with which the transient
   operating point succeeds in 66 s. Its current is at most 3.6 nA a node, and it moves the
   -3 dB frequency at tt by 0.05 % (``signoff sim signoff/kawlpf.toml ac --corner tt``, with
   and without it). Newton still fails there; the entry below finds the cause.

Newton failed on the extracted core for want of two guesses
   Cause: with the supply threshold taken out of a copy of the extracted netlist, Newton
   found the slow_hot operating point at once, and a dc sweep of temperature from 95 to
   125 C on the whole filter converged at every step, so the point exists and only the start
   was at fault. Exact guesses on every named net of the solution did not converge either,
   while the same guesses plus the two internal substrate nodes of each of the threshold's
   HBTs (the kit's npn13G2 ties them to vss through a few hundred Ohm) did. Fix:
   ``scripts/make_nodeset.py`` also writes those nodes (0 V). The ac testbench then solves by
   Newton at all four corners with no transient fallback: 12 s for the four, and stb and
   corestb find their point at slow_hot (design runs of ``signoff sim signoff/kawlpf.toml
   ac``, ``signoff sim signoff/kawlpf.toml stb --corner slow_hot`` and ``signoff sim
   signoff/fdcfoa_core.toml corestb --corner slow_hot`` on the sources of 90fcb63, before the
   later changes of the network; the CI run of 3b2f446 also finds every nominal point by Newton). Mismatch samples at
   slow_cold still fall back on the transient operating point (10 psrr samples, design run),
   and so do the crossings at 125 C with bcs passives and at ff, 2.7 V and 125 C.

The start-up reference was taken at 0 V
   Cause: startup.sp takes each op-amp's healthy supply current from an operating point at
   the final supply, with the supply source written as its ramp. On the extracted core Newton
   failed there and the transient fallback used the ramp's value at t = 0, so the reference
   was 17 nA with vdd at 0 V, no case could settle against it, and case 4 started from 0 V
   (design run at tt, -40 C). Fix: the ramp starts at vdd for that operating point, each case
   sets its own start, and the testbench says when the reference draws under 0.3 mA. The
   reference became 1.01 mA per op-amp (design run of ``signoff sim signoff/kawlpf.toml
   startup --corner tt`` on the sources of 90fcb63).

Operating points took 15 minutes on the extracted core
   Cause: ngspice's default sparse solver on the extracted core (526 devices, 3212 coupling
   capacitors). The ac testbench took 55 s at tt and its transient operating point, where
   needed, over 15 minutes. Fix: klu in every testbench of the filter (the ac testbench then
   takes 10 s at tt), and no more fingers in the layout than matching needs.

The Z loop loses its margin to wiring
   Cause: core_pm_cm is set by the Z common-mode loop, which keeps 73 to 82 degrees on the
   schematic but 38.5 to 47.3 on the extracted core. With every coupling capacitor turned
   into a capacitor to ground the loop keeps 63.6 degrees at tt, so the couplings, mostly
   between Z and fdb_out's tails and pair drains (about 15 and 10 fF), take the rest. Three
   layouts were run at tt (corestb on the extracted core): the first for the new buffers gave
   29.0 degrees, Z's consumers moved next to Cz so that Z no longer crosses the input
   buffer's rows gave 40.9, and the metal3 and metal4 pitch doubled to 1.6 um gave 47.2.
   The loop needs more margin on the schematic, so that the wiring still leaves 55 degrees.
   Fourth attempt and fix: the loop's margin was set by its PI zero, not by the wiring alone.
   On copies of the extracted netlist of corestb, the cmz cell's degeneration at half and a
   quarter of 105 kOhm gave 72.9 and 88.7 degrees at tt (62.5 and 90.3 at fast_cold), while
   halving it in all three cells cost the O loop its margin (51.2 degrees) and doubling it
   took the Z loop to 23.1 (design runs). The Z loop now has its own cell, cmfb_z in
   netlist/cmfb.sp, with 26 kOhm. On the redrawn core core_pm_cm was 70.9 to 76.9 degrees,
   set by the O loop, with the Z loop at 86.7 to 106.6 (design run of ``signoff run
   signoff/fdcfoa_core.toml`` on the sources of d9778b5, SIGNOFF PASS). With the final
   compensation (see Differential margins on the drawn core) it is 64.7 to 71.5, with the Z
   loop at 89.1 to 104.0 (CI run of 3b2f446; 88.2 to 103.3 in the final CI run). In the filter every common-mode margin is 57.4
   degrees or more, and the in-phase rows, which were open, read -11.0 to -15.3 dB (final CI
   run).

Differential margins on the drawn core
   Cause: the wiring took about 10 degrees from both differential loops, 41.4 to 45.0 degrees
   against 45 (CI run). A larger Cz raised pm_dm1 (47.3 degrees at tt with 5 pF) but not
   pm_dm2 (44.4). Rf of 1.5 kOhm instead of 1.2 (Rg scaled with it, so the gains stay) gave
   48.4 to 49.3 and 45.2 to 46.2 degrees, and 0.8 pF instead of 0.6 in fdb_in's compensation
   added about half a degree to pm_dm2 (design runs of stb on copies of the extracted
   netlist). Both were taken, with the Sallen-Key resistors 1.2 % lower for the lower op-amp
   bandwidth: pm_dm1 48.7 to 49.5 and pm_dm2 45.4 to 46.5 degrees (design run of ``signoff
   sim signoff/kawlpf.toml ac stb`` on the sources of d9778b5), but the fresh-clone CI run of
   f3cd1b6 then
   read thd -42.7 dBc at slow_cold against -45, where it had been -45.2. On copies of the
   extracted thd testbench the 0.8 pF alone cost the 2.4 dB (Rf of 1.2, 1.35 and 1.5 kOhm
   with 0.6 pF gave -45.1, -45.1 and -45.0 dBc), while with 0.6 pF pm_dm2 fell to 44.9 at
   slow_hot; Riso of 350 and 500 Ohm did not move it (44.8). fdb_out's compensation of 0.16,
   0.2, 0.26 (as built), 0.33 and 0.42 pF gave pm_dm2 47.0, 46.0, 44.9, 42.4 and 39.8 degrees
   at slow_hot, with pm_cmo2 59.5, 62.4, 64.9, 70.7 and 76.0 (54.5 and 57.6 at fast_cold for
   the two smallest), and thd at slow_cold kept -45.1 (design runs). Fix: Rf of 1.5 kOhm,
   fdb_in's compensation back at 0.6 pF, fdb_out's at 0.2 pF, and the Sallen-Key resistors
   retuned (4.19 and 3.80 kOhm). pm_dm1 is 50.0 to 50.8 and pm_dm2 46.0 to 47.1 degrees,
   the common-mode margins 57.4 degrees or more, and thd -45.1 dBc at slow_cold
   (``signoff sim signoff/kawlpf.toml ac stb thd``, extracted core). Both the thd row at
   slow_cold and pm_cmo2 at fast_cold keep little margin (0.1 dB and 2.4 degrees). In the
   CI run of 3b2f446 the smaller fdb_out capacitor raised fdb_overshoot at tt from 8.8 to 14.2 %
   (limit 15), and the offset sigma at tt, a stretch row, is 9.2 mV against 4.9 with Rf of
   1.2 kOhm (27 samples then, 30 now): the X pin's current offset reaches the output
   through Rf, and the larger Rf is the likely cause; it was not run apart.

The in-phase X loop of op-amp 1
   Cause: the loop X, Rf, O, C1, Y, fdb_in, X in common mode peaks where the common-mode
   loops give up. The first-cut buffers gave +9.0 dB at slow_hot and +8.4 at slow_cold
   (CI run of the first cut). The new fdb_in, whose tails stay in saturation, gave -0.12 and
   -2.3 dB (design runs of stb on the schematic). On the extracted core with Cz of 4 pF it
   reads -3.8 dB at tt, +1.0 at slow_cold and -3.4 at fast_cold (CI run). The row asks for
   -6 dB at every corner. Fix: the Z loop's own cmfb cell (see The Z loop loses its margin to
   wiring), after which the peak is -10.9 to -14.8 dB (``signoff sim signoff/kawlpf.toml
   stb``, extracted core).

The extracted core loses margin and finds wrong states
   Cause: the core's wiring took margin from the Z and differential loops (mended above),
   and Newton failed at 125 C (mended by the guesses on the HBTs' substrate nodes). The wrong
   states that the transient fallback found are the start-up latch of the entry below: a
   mismatch sample that Newton does not solve still falls back on ngspice's transient
   operating point, which steps the supply on and runs a short transient, and on the drawn
   core that transient ends inside the latch.

The filter did not start on the drawn core
   Cause: on the extracted core at 2.7 V and -40 C, op-amp 1 sits in the state with its
   feedback pair cut off (X and O at 0 V, Z at 10 mV), and op-amp 2, whose Y follows O1,
   sits there with both of its pairs off. fdb_in's clamp frees op-amp 1 once its input tail
   has risen with the pair cascodes' filtered gate, about 4 us after a dead start. What
   followed was a cycle that never settled, in the 10 us ramp (case 1) and the dead start
   (case 3). Three things kept it going, seen in the waveforms of X, Z, O, vcm, the tails,
   both clamp gates and the three integrators of each op-amp:

   - fdb_in's clamp gate carried 1 pF, so the clamp stayed on for about 0.4 us after the
     feedback tail was back and drove X to the upper rail;
   - fdb_out's clamp gate was discharged by an idle sink of 0.6 uA only, so once fired it
     stayed near 0.55 V for microseconds and held O high while Z was at 0 V. X, Z and O then
     ran a rail-to-rail common-mode cycle of about 0.6 us, with vcm (20 kOhm each side, 20 pF)
     pulled 0.4 V up and down through C1;
   - each cmfb integrator ran down to 0.09 V during the cut-off state, against its working
     1.5 V, and on release drove its common mode to the far rail, from where the op-amp fell
     back into the cut-off state.

   Attempts, each on a copy of the extracted netlist (design runs at tt MOS, 2.7 V, -40 C):

   - first: the clamp's sense current 10 uA and its bleeder 6 uA, so up to 4 uA of excess:
     op-amp 1 leaves the cut-off state at 4 us, swings rail to rail and is back in it at
     20 us;
   - second: also 20 kOhm degeneration in the sense pair and a 7 uA bleeder: leaves at 4 us,
     wanders with Z1 near 2.5 V until 12 us, and is back at 15 us;
   - third: the Z loop's own cmfb cell (kept, for its margin): the cycle is unchanged;
   - fourth: vcm from an ideal source, to see its part: the filter settles by 8 us, so the
     coupling into vcm carries the cycle but does not start it;
   - fifth: fdb_out's idle sink at 2.5 uA: the cycle becomes a relaxation of about 2 us
     between the cut-off state and the upper rail;
   - sixth: fdb_in's clamp without its capacitor: the fast cycle remains, with fdb_out's
     clamp gate held at 0.4 to 0.8 V;
   - seventh: both: the dead start settles by 9 us at tt, but at ss the relaxation goes on;
   - eighth: also a follower from each cmfb reference that holds its integrator 0.4 V under
     the working level (near 1.08 V at ss, -40 C, 2.7 V): the dead start at ss settles 6 us
     after vdd is up, and the 10 us ramp 8 us after.

   The last three changes are kept (netlist/fdb_in.sp, netlist/fdb_out.sp and
   netlist/cmfb.sp; the floor is off by 0.4 V or more in normal operation). On the drawn core
   with them, in copies of the start-up testbench (design runs, 2.7 V, -40 C): the 10 us ramp
   settles 6.4 us after vdd is up at tt and 7.8 us at ss, but at fast_cold it is still out
   of band when the run reaches its point limit at 28 us; the start with X and O held at
   0 V (case 4) cycles at ss for the whole 20 us between the cut-off state and the upper
   rail, with each integrator moving between its floor and 1.7 V. Each case takes 7 to 16
   minutes of simulation on the two extracted cores, so the testbench gives no figure within
   its 12 minute limit. The row stays in pending. What remains is the excursion to the upper
   rail after each release: the floor still leaves the integrators at full output, and a
   floor nearer the working level, a ceiling, or a clamp that regulates the feedback tail
   instead of switching are the next steps. Two of them were tried on case 4 at ss after the
   final CI run and are not in the netlists: floor followers four times wider (floor at
   1.15 V instead of 1.09 V), or fdb_in's clamp sinks at 100 uA instead of 150 uA. Each
   settles case 4 there within 5 us (design runs on copies of the extracted netlist); the
   other cases and corners were not run with them. Each such run took 30 minutes of
   simulation although the filter was settled after 5 us, so the time of the testbench is
   a problem of its own. The planted start-up fault cannot be counted as caught while the
   row itself fails. The clamps, the floors and the shunts were then replaced, see A second
   DC state removed by construction.

The 10 MHz rejection at fast_cold
   Cause: with f3db at 5.26 MHz at fast_cold (the RC product's low corner), the 10 MHz tone
   came out 19.2 dB under the 1 MHz tone against the 20 dB of main_reject (CI run of 3b2f446).
   The network of that time (k1 = 1.38, k2 = 1.89, C1 at 0.82 of Cg) was overdamped, with
   0.08 to 0.14 dB of peaking, so its knee was softer than a Butterworth knee and the 10 MHz
   point lay 3 dB above the ideal response at the same corner frequency. Attempts, with the
   rejection read from the AC response at fast_cold (design runs of copies of the AC
   testbench, extracted core):

   - a differential capacitor of 10 or 20 pF behind Riso: 19.0 and 19.1 dB. It removes the
     rise near 35 MHz but not the 10 MHz point, where op-amp 2's output impedance gives back
     what the extra pole takes;
   - k2 = 2.01 and k1 = 1.30: 20.3 dB with 0.19 dB of peaking, but pm_dm2 fell to 44.8
     degrees at slow_hot, and to 44.3 with Rf of section 2 at 1.65 kOhm (``signoff sim``
     of stb on those networks);
   - k2 = 1.95, k1 = 1.34 and C1 at 0.9 of Cg, R retuned to 4.265 MHz at tt: 20.3 dB with
     0.22 to 0.30 dB of peaking, pm_dm2 45.7 degrees at slow_hot and thd -45.7 dBc at
     slow_cold (``signoff sim`` of ac, stb and thd).

   Fix: the third network, in netlist/kawlpf.sp. In the final CI run main_reject reads
   20.4 dB at fast_cold, pm_dm2 45.7 degrees at slow_hot and thd -45.7 dBc at slow_cold. The
   peaking is 0.22 to 0.30 dB; at slow_hot it is 0.304 dB, 0.004 dB over the 0.3 dB that the
   plan aims at, against the specification's 0.8 dB.

Continuous integration took 50 minutes on the extracted core
   Cause: the start-up bench, which runs into its 12 minute limit at every corner, once clean
   and once with the planted fault, and the mismatch samples that Newton does not solve and
   that fall back on the transient operating point. A fresh clone took 3304 s (CI run of
   91b6b2c). With the guesses on the HBTs' substrate nodes the nominal corners and most
   fast_cold and tt samples solve by Newton, but the spec stage of the fresh-clone run of
   f3cd1b6 still took 2555 s and the faults stage 727 s, with other runs sharing the machine,
   and the CI run of 3b2f446 2979 s in all (spec 2198 s, faults 727 s). The final CI run
   took 3276 s (spec 2505 s, faults 726 s): the start-up testbench, now slow because the
   filter leaves the cut-off state and each case runs 7 to 16 minutes on the two extracted
   cores, still runs into its 12 minute limit at every corner, and mismatch samples that only
   the transient fallback solves run up to their 6 minute limit. The short start-up cases now
   run at a relative tolerance of 1e-4 and only the 1 ms ramp keeps 1e-5; how much time that
   saves was not measured. Open.

Continuous integration does not finish on the present sources (open)
   Cause: the mismatch samples that Newton does not solve. The fresh-clone run of 4244390
   signed off fdcfoa_core in under two minutes (corestb by Newton at every corner, 37 s) and
   finished the filter's ac, noise and thd testbenches, but 8 of the 30 tt psrr samples then
   ran for over 13 minutes each inside ngspice's transient fallback, which cannot be turned
   off and which met a NaN in the threshold's HBT self-heating; cutting its length to 2 fs did
   not bound them, and the run was stopped. The run of 2288a92, with gmin and source stepping
   still on, was stopped the same way after 25 minutes. The other testbenches were made
   shorter: the start-up cases are bounded by points and the run stops at the first case that
   does not settle, the step testbench runs 330 ns a case, stb 25 points a decade, and iq and
   offset come from the operating point. Their total in one run was not measured. Open.

The common-mode gain testbench ran out of memory with klu
   Cause: fdbcm alone kept klu, and klu cannot take a nodeset on a node that has no matrix
   element yet, so both of its ac runs aborted ("doAnalyses: out of memory") and gave no
   figure. Fix: fdbcm uses the default solver like the other testbenches
   (benches/solver.inc). It then gives -19.95 dB at tt (``signoff sim`` of fdbcm, buffers'
   schematics), which misses the project's own -20 dB row (pending).

The start-up ramps began from a powered filter
   Cause: vdd's dc value was the final supply while its ramp began at 0 V, and ngspice takes
   the dc value for the operating point before a transient, so each ramp started from the
   running filter and stepped vdd to 0 V at t = 0. Fix: the dc value follows the start value
   (benches/startup.sp), so a ramp from 0 V starts unpowered and the healthy reference still
   solves at the final supply.

noise gave no figure with klu
   Cause: ngspice's noise analysis does not run with klu, so the first run of the filter on
   the extracted core printed no noise figure. Fix: the noise testbench keeps the default
   solver and only the shunt.

The rppd_noise row stopped continuous integration
   Cause: the row ran at every corner, whose supply its one-resistor deck never uses, and its
   reason did not say so, which signoff counts as an error (fresh-clone CI run of 2026-12-24).
   Fix: the row runs at tt and slow_hot and its reason says that the circuit has no supply.
   It passes at both (1.0001, ``signoff sim signoff/kawlpf.toml rppd_noise``).

No operating point at fast_cold on the drawn core
   Cause: the layout drew fewer and wider fingers than the schematic's ng wherever the fingers
   stayed under 20 um, and the kit's model scales with the finger's width. fdb_in's tail sinks
   (224 um, ng = 28, 8 um fingers) were drawn as 12 fingers of 18.665 um, while their
   reference tail_ref stayed one 8 um finger. At ff, -40 C and 2.7 V each tail then carried
   123.9 uA against 138.1 uA on the schematic, so the X loop had to take 14 uA out of each
   gate node's source: its steering fell from 5.36 to 3.41 uA, the integrator from 1.92 to
   1.33 V and its share node from 1.03 to 0.60 V, at the end of the share's range. The output
   devices' balance at X moved from +1.2 to -5.3 uA and the Z mirror's sinks from 17.8 to
   11.4 uA. Above 3.45 V the share ran out, the Z loop followed, and Newton found no
   operating point at 3.6 V (gain -65 dB). The schematic with each device's ng set to the
   drawn finger count gave the same state as the extracted core (integrator 1.33 V against
   1.35 V); the tails alone gave 1.30 V, and the other redrawn mirrors (fdb_in's sources, the Z
   sinks, fdb_out's sinks and loads) moved the integrators by 0.03 to 0.13 V (design runs of
   the operating point on copies of the schematic). Fix: every finger is drawn at the
   schematic's width (layout/fdcfoa_core.py), 785 fingers and pieces on 261.5 by 1324.6 um
   instead of 573 on 236.2 by 1392.9 um. Every extracted finger then matches the schematic,
   and all four corners solve by Newton: gain 8.197, 8.188, 8.193 and 8.203 dB at tt,
   slow_hot, slow_cold and fast_cold, f3db 4.269 MHz and peaking 0.251 dB at tt
   (``signoff sim signoff/kawlpf.toml ac``). iq is 2.531 mA at tt, and pm_dm2 at slow_hot
   45.10 degrees against 44.75 before (``signoff sim`` of iq and stb).

A second DC state removed by construction
   Cause: the design review of the drawn filter (R23 to R26) traced the failed start-ups, the
   psrr samples without a figure and most of the time of continuous integration to one state
   with a buffer's pairs cut off and X or O at a rail, which only switched clamps tried to
   leave. The state testbenches, run once on the netlists of 77e18f7 before any change
   (``signoff sim`` of cmsweep, and of zsweep, deadstart and windup in benches/states.toml,
   schematic buffers and extracted filter as each bench says), gave:

   - cmsweep (R23), each buffer alone with its input common mode swept from 0 to vdd and
     back: fdb_out's output common mode 338 mV from vcm at tt; fdb_in's X jumped to about
     985 mV under vcm at an input common mode of 0.75 V and stayed there on the way back up
     to 1.06 V, where the sweep stopped; no figure at the other corners, where Newton did not
     solve the reference point from guesses made at tt;
   - zsweep (R24), -150 to +150 uA of common-mode current into Z of op-amp 2: O2 moved
     272.8 mV from vcm at slow_hot, no figure at the other corners;
   - deadstart (R25), fdb_in alone: X within 20 mV of vcm after 3.69, 4.76, none and
     3.27 us at tt, slow_hot, slow_cold and fast_cold, with its cascode line still 0.7 V low
     at 5 us;
   - windup (R26), the integrators of op-amp 2 held at vss for 10 ns: peak common-mode
     excursions of 1510, 1349, 1297 and 1776 mV, back within 20 mV only at slow_hot
     (2.12 us).

   Fix: the changes listed under The two buffers, Common-mode feedback and X-to-Z mirror
   (catch devices on every tail, followers on fdb_in's bias lines, bounded integrators with
   a floor and a ceiling, the X loop referred to O's common mode, limits on the Z replicas).
   On the new netlists cmsweep gives 1.35 mV for fdb_in and 1.61 mV for fdb_out at tt, 5.29
   at slow_hot and 1.24 at fast_cold, on the buffers' schematics (``signoff sim
   signoff/kawlpf.toml cmsweep``); at slow_cold its sweep of fdb_in stops where neither
   Newton nor gmin stepping finds the next point. The row cm_hold (at most 50 mV, the
   project's own) holds the figure. In design runs of the schematic a common-mode current
   of -150 to +150 uA into Z moved O by under 5 mV at tt and slow_cold, and X and O held at
   0 V for 20 ns and then released settled in 1.5 to 2.3 us at ff, tt and ss, 2.7 V,
   -40 C. zsweep, deadstart and windup were not run again on the new netlists.

   The first bounded share was too narrow: on the extracted core at tt the transient
   fallback found a state with X 95 mV low, Z at 0.12 V and the X loop's integrator at its
   floor. The share's range was widened to 0 to 6 uA (tails of 1.5 + 1.5 uA, the dumped
   side mirrored two to one), and each loop's shares now sit at 1.3 to 3.2 uA over the
   corners (design runs of the schematic). Its replica level had first been the integrating
   diode itself, which cost the O loop 23 degrees; it is now a diode of its own.

The driver's common mode moved vcm
   Cause: the testbenches' source returned its common-mode current into the 20 kOhm vcm
   divider. At power-up C1 pulled that current through it, vcm moved by 0.75 V, and the
   filter ran a 25 MHz common-mode cycle (design run of a copy of the start-up testbench on the
   schematic).
   Fix: the driver's common mode is a buffered copy of vcm (benches/board.inc), so it
   returns its current to its own supply, as a driving stage with its own common-mode
   output does.

Guesses at one process left Newton short
   Cause: the operating-point guesses came from tt at 27 C, and at the slow and fast
   corners Newton did not start from them. Fix: scripts/make_nodeset.py powers the schematic
   up and solves it at three processes (tt at 27 C, ss and ff at -40 C, with the matching
   passive corners) and two supplies. Each guess is linear in vdd within its process, and
   the decks choose the process from the kit's mobility parameter of the HV NMOS. With the
   drawn fingers mended (above), the filter's ac testbench solves by Newton at all four
   corners.

The threshold's HBTs keep their self-heating on the drawn core
   Cause: netlist/uvlo.sp gives both npn13G2 selft=0, since their thermal node gave Newton a
   NaN at fast_cold, but the extracted core carries only nx, so there the HBTs keep the kit's
   self-heating. In the start-up testbench at tt, 2.7 V and -40 C the thermal node turned to
   NaN in the 10 us ramp and stopped it at 9.6 us. Holding each thermal node at ambient with
   a 0 V source in the testbenches let that ramp settle (1.70 us after vdd was up), but made
   Newton fail at slow_hot in every filter testbench, so it was taken out again. The 48-HBT
   variant designed for the threshold's spread broke Newton of the whole filter at slow_cold
   and fast_cold in design runs and is not in the netlists.

The dead start stopped at 0.98 us with a timestep too small
   Cause: the step, not the circuit. A copy of the start-up testbench at tt, 2.7 V and -40 C
   with the threshold's nodes saved shows the threshold settled and enabled from 0.19 us on;
   the filter passes through Z at the lower rail (13 to 16 mV) with X at 0.41 to 0.54 V and O
   near vcm from 0.75 us, and the step failed at 0.98 us as X left that level, with ngspice
   naming the threshold's HBT after its temperature limiter received NaN. At a relative
   tolerance of 1e-4, or with a 2 ns step at 1e-3, the same case runs through and settles
   2.88 us after vdd is up (design runs). Fix: the fast cases (the 10 us ramp, the dead start
   and the release of X and O) run at 1e-4. The 1 ms ramp keeps 1e-5: at 1e-4 it still stops
   with a timestep too small in the threshold's HBTs (at vdd 0.89 V at tt, 2.44 V at
   fast_cold, 0.97 V at slow_cold), with or without their thermal nodes held at ambient
   (design runs). The dead start is still slow to leave the state with Z at a rail: about
   2 us of the 2.9 it takes.

The supply threshold's trip stops the ramps (open)
   Cause not found. ``signoff sim signoff/kawlpf.toml startup`` at the four corners, with the
   dead start and the 10 us ramp at a relative tolerance of 1e-4 and the 1 ms ramp at 1e-5:
   the dead start settled 2.42 to 2.85 us after vdd was up at every corner and the slow
   corners met the row (2.84 us), but at tt the 10 us ramp stopped at 9.53 us (vdd 2.57 V)
   and at fast_cold the 1 ms ramp at 0.904 ms (vdd 2.44 V), each with a timestep too small in
   a threshold HBT as the threshold trips. The same 1 ms ramp at fast_cold, run alone with a
   stop time 4 us shorter, had settled (design run), so whether the step fails depends on the
   step sequence. Holding the HBTs' thermal nodes at ambient, a gmin of 1e-10 and the
   trapezoidal method did not carry the 1 ms ramp through at 1e-4 (design runs: each stopped
   at fast_cold, the first also at slow_cold and the second at tt; the other runs were not
   finished), nor did the held thermal nodes carry the 10 us ramp at tt. At 1e-5 the 10 us ramp settles in 1.68 us at tt, 2.11 at
   slow_cold and 1.32 at fast_cold (design runs), so both ramps now run at 1e-5; that ramp
   took 16 minutes at fast_cold, 1723 points. In the CI run of 0038c00 the row was met at
   tt (2.85 us), slow_hot and slow_cold (2.84 us); at fast_cold the testbench was cut off at
   its 30 minutes in the 1 ms ramp, after the dead start (2.42 us) and the 10 us ramp (1.32
   us) had settled. A threshold whose trip the solver passes at any step, for example with
   its regenerative edge slowed, is the open step.

The start-up testbench did not fit its 30 minutes
   Cause: the four cases on the extracted filter (11006 equations) ran one after another;
   at fast_cold the testbench took 28.5 minutes with the 1 ms ramp at a largest step of
   0.5 us (4465 points; 3099 at 2 us, the same figure). Fix: the release of X and O from 0 V,
   which the specification's row does not name, is its own testbench (benches/release.sp)
   and the project's own row release (at most 20 us, at 2.7 V and -40 C); the dead start and
   the 10 us ramp end 6 and 14 us after they begin, 3 us or more after the slowest of them
   settled; the largest steps are 50 ns and 2 us. The release settles in 2.54 us at tt, 3.21
   at slow_hot and slow_cold and 2.03 at fast_cold (``signoff sim signoff/kawlpf.toml
   release``, 12.3 minutes for the four corners). Both testbenches share benches/healthy.inc
   (the operating point that the supply currents are compared with) and benches/settle.inc
   (one case, bounded by points, and its band).

The two-tone testbench refused its own operating point
   Cause: benches/state.inc's 200 ns check from the operating point ran with the two tones
   of benches/tran.sp already on, so the output moved by 139 mV at tt and the guard took the
   point for one that is not a DC state; the four tran rows gave no figure in the CI run of
   0038c00. Fix: the tones are 0 while the guard runs and are set with alterparam before the
   two-tone run. The point then moves by under 0.0001 mV and the rows are met (gain 8.27 to
   8.35 dB, rejection 20.35 to 33.4 dB, ``signoff sim signoff/kawlpf.toml tran``).

The release starts from the transient fallback's point (open)
   In the CI run of 0038c00 signoff notes that the release testbench's operating point with
   X and O held at 0 V came from ngspice's transient fallback at every corner. Its figures
   (2.54 us at tt, 3.21 at the slow corners, 2.03 at fast_cold) therefore start from a moment
   of that fallback, not from a settled held state, and the row is not counted as met
   (pending row release-fallback). The bench checks only that X and O are near 0 V and that
   each op-amp draws over 0.1 mA at t = 0.

The planted start-up cut changed nothing that the testbench ran
   Cause: tests/faults/startup_cut.patch deletes the injector from netlist/bias.sp, but the
   filter's testbenches run the core extracted from build/gds/fdcfoa_core.gds, which the
   fault did not redraw. Fix: the fault's build is ``make layout``, which draws the core from
   the patched netlist (315 devices instead of 316).

Mismatch samples that Newton does not solve (open)
   Cause under study. At tt, 22 of 30 psrr samples solve by Newton from the guesses and are
   alive by every guard (their psrr 45.9 to 78.7 dB, ``signoff sim signoff/kawlpf.toml psrr
   --corner tt``, run stopped after the solved samples). The other eight diverge: Newton ends
   with NaN node voltages, and ngspice's dynamic gmin stepping then needs 40 s to 4 min and
   lands in states with a loop at its bound. Copies of their decks showed: sample 4 with
   1 TOhm from every node to ground solves by Newton, but with op-amp 1's X and Z
   integrators at 3.23 V, near the ceiling, and Z1 270 mV over vcm; sample 6, from gmin
   stepping, has Z2 at 2.87 V and X2 319 mV over vcm. 1000 Newton iterations, 10 TOhm
   shunts and the transient operating point started from the supply ramp did not give a live
   point for these samples (design runs). Sample 4's point is a real DC state: with the
   testbench of 4244390 and the 1 TOhm shunts it moved under 0.0001 mV in the 200 ns check,
   with op-amp 1's X and Z integrators at their ceiling, X1 134 mV and Z1 274 mV over vcm
   (design run). So for that sample the bounded shares (0 to 6 uA) are too narrow for its
   mismatch, and the filter can hold a second DC state; a wider share, at the same loop gain,
   is the next step. For the other samples it was not settled. psrr, offset and the step testbench therefore take Newton's point or none: they
   turn gmin and source stepping off and deselect ngspice's transient fallback (see the next
   entry), and the state guard (benches/state.inc) refuses any point that moves in a 200 ns
   transient run from it with no stimulus. A DC point moves by under 0.01 mV there, the
   fallback's point of sample 6 by 1271 mV (``signoff sim`` of offset at tt). Before this,
   each such sample spent minutes in gmin and source stepping and the first fresh-clone run
   of these sources did not finish its psrr samples in 25 minutes.

   At slow_hot only 2 of 30 samples solve (``signoff sim signoff/kawlpf.toml psrr --corner
   slow_hot``, 7.4 minutes; 49.2 and 58.3 dB), while the same testbench without mismatch
   solves (107 dB). In copies of a failing sample's deck every printed node ends Newton's 100
   iterations exactly at its guess, so Newton never leaves the phase in which the guesses are
   held: some device or inner node does not converge there. With the mismatch of the HV MOS
   alone, 3 of 4 seeds failed; with the resistors' alone, 4 of 4 solved. 400 iterations,
   tolerances of 0.05 and 10 mV, klu, 1 TOhm shunts, only the 52 main guesses, no guesses at
   all, and the supply threshold's outputs forced on did not give a solution for these
   samples (design runs at slow_hot). Cause not found; the sensitivity of the slow, hot
   circuit to MOS mismatch from the guesses is the open step.

The transient fallback ran without end in samples that Newton left with NaN
   Cause: ``optran 1 0 0 1f 2f 0`` in benches/newton_only.inc does not cut the fallback
   short: it selects it. A tt psrr sample whose Newton iterations ended with NaN (the HBTs'
   temperature limiter received NaN) then ran for over 13 minutes inside it, which kept the
   fresh-clone CI runs of 2288a92 and 4244390 from finishing. Fix: a step of 0 deselects the
   fallback (``optran 1 0 0 0 2f 0``), so such a sample fails its operating point at once and
   gives no figure. The 30 tt psrr samples now take 2.2 minutes on 8 cores, the same 22
   solved samples giving the same figures (``signoff sim signoff/kawlpf.toml psrr --corner
   tt``).

A power-up at fast_cold ended in a common-mode cycle
   Cause: fdb_out's pair drains sat at 0.3 vdd plus 0.22 V, 1.25 V at ff, 3.6 V and -40 C,
   only 0.33 V over its feedback tails (0.93 V, the pair's gate-source drop being 0.88 V
   there). Once O rose 0.2 V over vcm the feedback pair went into triode, and with O near
   3 V it was a pair of closed switches: the buffer had no differential feedback, each gate
   node was tied through its cascode to a tail, and the O loop raised the gate nodes only
   slowly. When one side came down the other pulled it back up, so O stayed about 1 V over
   vcm. The X loop follows the O loop's averaged level, which read 2.97 V with O at 3.14 V,
   and held X about 0.9 V under O, so 0.4 to 1 mA of common-mode current ran through Rf into
   X. The Z replicas copy fdb_in's output devices, so that current reached Z against the
   20 uA or so that the Z loop can add once its sinks are off, and Z sat at 0.02 to 0.5 V
   with the Z integrator at its bound. X stayed mid-range, where the replica limits do not
   act. Powered up from 0 V with a stiff vcm rising with vdd in 0.5 us, the schematic entered
   this cycle about 0.5 us after the ramp, and X and O released from 0 V ended in it too.

   Design runs on copies of the schematic at fast_cold (ideal elements for diagnosis only,
   then real changes):

   - a common-mode servo of 1 mS on Z limited to 300 uA either way, or one on O, ended the
     cycle, or kept the start out of it; limited to 100 uA on Z it did not, nor did a floor
     that held Z at 0.8 V or at 1.3 V;
   - Z held at 0.5 V by a source, and fdb_out alone with O held at 3.2 V and released,
     settled, so neither Z at the rail nor O high is a state by itself;
   - the lower divider resistor at 100 kOhm (drains 0.13 V higher at 3.6 V): the stiff start
     settled, but the release still cycled for 1.5 us; at 120 kOhm (0.28 V higher) both
     settled, and switching 85 to 120 kOhm at 2 us inside an established cycle ended it
     within 0.3 us, so the cycle is not a state of the changed buffer;
   - the divider hung from a PMOS diode (drains 0.23 V higher at fast_cold, 0.10 V higher at
     slow_hot): both settled, but pm_dm2 at slow_hot fell to 44.90 degrees against 45
     (``signoff sim`` of stb on the extracted core).

   Fix: the cascode line sits a fixed drop under vdd/2, from two 200 kOhm halves and a sink
   of 6.4 uA (netlist/fdb_out.sp), so the drains follow the output common mode over supply
   and lie lower where the bias runs hotter: 1.51 V at fast_cold, 1.36 V at tt, 1.02 V at
   slow_hot and 1.10 V at slow_cold, against 1.25, 1.19, 1.07 and 0.96 V before (fdb_out
   alone, schematic). The feedback pair now keeps 0.58 V of drain-source voltage at rest at
   fast_cold (0.33 V before) and the cascodes 0.53 V at slow_cold (0.67 V before, vdsat about
   0.27 V). At fast_cold the stiff start is within 20 mV of vcm 1.16 us after the ramp and
   the release of X and O from 0 V 1.49 us after it (design runs, schematic). On the
   extracted core pm_dm2 at slow_hot reads 45.06 degrees (45.07 before) and thd at slow_cold
   -46.65 dBc (``signoff sim`` of stb and thd). The power-up row holds the case at every
   corner.

The common-mode sweep lost its first point at fast_cold
   Cause: each DC sweep of benches/cmsweep.sp solves its first point afresh. With fdb_out's
   new cascode line that point met a singular matrix at the load's floating resistor node,
   and dynamic and true gmin stepping, source stepping and the transient operating point all
   failed, so cm_hold at fast_cold had no figure. Before, dynamic gmin stepping had just
   passed the same point. Fix: 1 TOhm from every node to ground during the sweeps (option
   rshunt), a few pA against the buffers' uA; gmin stepping then finishes the point (design
   run of a copy of the fast_cold deck).

The guesses' power-up stopped at the threshold's trip
   Cause: scripts/make_nodeset.py ramps the schematic up at a relative tolerance of 1e-4,
   and with the new cascode line one of its six ramps stopped with a timestep too small in a
   threshold HBT at 3.56 us, as the start-up ramps do (see The supply threshold's trip stops
   the ramps). Fix: the ramp alone runs at 1e-5; the six take about 9 minutes on 3 cores.

A failed operating point passed as a healthy reference
   Cause: benches/healthy.inc cleared its flag only when a supply current evaluated under
   0.3 mA, so an operating point that did not solve, whose currents do not exist, left the
   flag set. Fix: the flag is set only when both currents evaluate at 0.3 mA or more, as in
   the state guard.
