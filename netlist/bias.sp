.subckt bias vdd vss nbias pbias abn abp en enb

* constant-gm core
xndiode nbias nbias vss vss sg13_hv_nmos w=4u l=2u $ one unit sink, so nbias is exactly the unit gate
xnwide pbias nbias degeneration vss sg13_hv_nmos w=16u l=2u ng=4 $ four units, beta ratio 4
xdegeneration degeneration vss vss rppd w=1u l=55u $ about 14 kohm, 10 uA at tt
xpmirror nbias pbias vdd vdd sg13_hv_pmos w=8u l=2u $ one unit source
xpdiode pbias pbias vdd vdd sg13_hv_pmos w=8u l=2u $ one unit source, so pbias is exactly the unit gate

* decoupling
xnbias_cap nbias vss cap_cmim w=36u l=36u $ 2 pf, halves the kick from the sink drains
xpbias_cap vdd pbias cap_cmim w=36u l=36u $ 2 pf to vdd, pbias rides on supply steps

* start-up
* The pull-up never turns off. Its 0.2 uA at tt (0.4 uA fast cold) is the only standing start-up current.
xpullup_upper pullup_mid nbias vdd vdd sg13_hv_pmos w=0.5u l=50u $ long pair keeps the pull-up weak
xpullup_lower startup_gate nbias pullup_mid vdd sg13_hv_pmos w=0.5u l=50u $ long pair keeps the pull-up weak
xdetect startup_gate nbias vss vss sg13_hv_nmos w=4u l=2u $ one unit, wins over the pull-up near nbias 0.6 V
xinject pbias startup_gate inject_enable vss sg13_hv_nmos w=1u l=1u $ pulls pbias down while the core is off
xinject_enable inject_enable en vss vss sg13_hv_nmos w=2u l=0.5u $ start-up only above the supply threshold

* supply threshold
* Below the threshold of the uvlo cell both core gates are held at zero current.
xhold_n nbias enb vss vss sg13_hv_nmos w=1u l=0.5u $ holds nbias at vss
xhold_p pbias en vdd vdd sg13_hv_pmos w=1u l=0.5u $ holds pbias at vdd

* class-ab replica, nmos side
xnstack_feed abn pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=2 $ two units, 20 uA
xnfloat_replica abn abn nstack_mid vss sg13_hv_nmos w=2u l=0.5u ng=2 $ two m9 at 10 uA each
xnout_replica nstack_mid nstack_mid vss vss sg13_hv_nmos w=1u l=0.5u $ quarter m12 at a quarter of 80 uA

* low-headroom sink gate
xsink_feed sink_gate pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit, 5 uA
xsink_diode sink_gate sink_gate vss vss sg13_hv_nmos w=16u l=2u ng=4 $ an eighth of the unit current density

* class-ab replica, pmos side
* abp sits near 0 v at the falling edge of the threshold on slow corners, too low for any sink,
* so the replica's drain is a node of its own, held by the sink, and a follower drives abp.
* That drain sits a vgs above abp, 0.6 v less across the replica than as a diode, so the replica
* is a quarter wider, which keeps abp within about 13 mv of its former values from 2.7 to 3.6 v at the four corners.
xpout_replica pstack_mid pstack_mid vdd vdd sg13_hv_pmos w=3u l=0.5u $ quarter m11 at a quarter of 80 uA
xpfloat_replica pstack_drain abp pstack_mid vdd sg13_hv_pmos w=7.5u l=0.5u ng=2 $ two m10 at 10 uA each, a quarter wider
xpstack_sink pstack_drain sink_gate vss vss sg13_hv_nmos w=64u l=2u ng=16 $ 20 uA, vdsat near 0.15 V
xabp_follower vdd pstack_drain abp vss sg13_hv_nmos w=4u l=1u $ abp one vgs under the replica drain
xabp_bleed abp sink_gate vss vss sg13_hv_nmos w=4u l=2u $ 1.25 uA, free to leave saturation, it only biases the follower
xabp_cap vdd pstack_drain cap_cmim w=25u l=25u $ 1 pf to vdd, dominant pole of the replica loop

.ends bias
