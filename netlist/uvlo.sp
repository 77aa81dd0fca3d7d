.subckt uvlo vdd vss en enb

* supply divider
xdivide_top vdd cascode_gate vss rppd w=0.5u l=158u $ cascode gates near 0.8 vdd
xdivide_upper cascode_gate tap vss rppd w=0.5u l=244u $ with the legs below, rising trip near 2.45 v
xdivide_hysteresis tap sense vss rppd w=0.5u l=48.6u $ shorted once enabled, falling trip near 2.32 v
xdivide_bottom sense vss vss rppd w=0.5u l=340u $ 174 kohm, about 6 ua at the trip
xhysteresis tap en sense vss sg13_hv_nmos w=1u l=0.5u $ switch, gate at vdd once enabled

* bandgap comparator
* The collector currents are equal where sense sits near 1.05 V, at every corner and
* temperature, so the trip point is set by that voltage and the divider ratio alone.
xq1 collector1 sense emitter vss npn13G2 Nx=1 selft=0 $ unit emitter, no self-heating at 1 ua, whose thermal node gave newton a nan
xq2 collector2 sense degenerated vss npn13G2 Nx=8 selft=0 $ eight emitters, 54 mv of delta vbe at equal currents
xdelta degenerated emitter vss rppd w=0.5u l=100u $ 52 kohm, about 1 ua each at the trip
xptat emitter vss vss rppd w=0.5u l=350u $ ptat share that cancels the vbe slope
xcascode1 drain1 cascode_gate collector1 vss sg13_hv_nmos w=1u l=1u $ keeps vce near 1 v, under bvceo at 3.6 v
xcascode2 drain2 cascode_gate collector2 vss sg13_hv_nmos w=1u l=1u $ same as cascode1
xmirror_in drain1 drain1 vdd vdd sg13_hv_pmos w=2u l=2u $ q1 current
xmirror_out drain2 drain1 vdd vdd sg13_hv_pmos w=2u l=2u $ wins over q2 above the trip

* output
xinvert1_p enb drain2 vdd vdd sg13_hv_pmos w=0.5u l=2u $ long, small crossover current
xinvert1_n enb drain2 vss vss sg13_hv_nmos w=0.5u l=2u $ long
xinvert2_p en enb vdd vdd sg13_hv_pmos w=0.5u l=2u $ long
xinvert2_n en enb vss vss sg13_hv_nmos w=0.5u l=2u $ long

.ends uvlo
