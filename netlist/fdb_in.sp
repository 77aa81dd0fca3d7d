.subckt fdb_in ip in op on cmc gpp gnp gpn gnn vdd vss nbias pbias abn abp

* input pair
* Each pair is fed at the midpoint of its two degeneration halves, so the sink's noise is
* common mode and never reaches the differential path.
xinput_p drain_p ip source_ip vss sg13_hv_nmos w=128u l=1u ng=8 $ moderate inversion, narrower than 192u to keep the y pin under 0.3 pf
xinput_n drain_n in source_in vss sg13_hv_nmos w=128u l=1u ng=8 $ same as input_p
xdegen_ip source_ip tail_input vss rppd w=4u l=15.3u $ 1.0 kohm half, the 140 ua tail keeps the range of 0.87 kohm at 160 ua
xdegen_in source_in tail_input vss rppd w=4u l=15.3u $ same as degen_ip
xtail_input tail_input tail_cascode sink_input vss sg13_hv_nmos w=224u l=0.5u ng=28 $ cascode, the input common mode moves the tail
xsink_input sink_input tail_gate vss vss sg13_hv_nmos w=224u l=0.5u ng=28 $ 140 ua at vdsat near 0.09 v, so a tail at 0.25 v still carries it

* feedback pair
xfeedback_p drain_p on source_fp vss sg13_hv_nmos w=128u l=1u ng=8 $ matches the input pair
xfeedback_n drain_n op source_fn vss sg13_hv_nmos w=128u l=1u ng=8 $ matches the input pair
xdegen_fp source_fp tail_feedback vss rppd w=4u l=15.3u $ matches degen_ip
xdegen_fn source_fn tail_feedback vss rppd w=4u l=15.3u $ matches degen_ip
xtail_feedback tail_feedback tail_cascode sink_feedback vss sg13_hv_nmos w=224u l=0.5u ng=28 $ matches tail_input
xsink_feedback sink_feedback tail_gate vss vss sg13_hv_nmos w=224u l=0.5u ng=28 $ matches sink_input

* tail bias
* A wide-swing mirror, so the sinks copy the reference at the same drain voltage. A follower
* drives the cascode line behind its capacitor, so the line is up within a microsecond.
xtail_feed tail_gate pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half pbias unit, 5 ua
xtail_ref_cascode tail_gate tail_cascode tail_ref vss sg13_hv_nmos w=8u l=0.5u $ one 28th of the tail cascode
xtail_ref tail_ref tail_gate vss vss sg13_hv_nmos w=8u l=0.5u $ one 28th of the sink
xcascode_feed cascode_ref pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half pbias unit, 5 ua
xcascode_diode cascode_ref cascode_ref cascode_mid vss sg13_hv_nmos w=8u l=0.5u $ follower density
xcascode_level cascode_mid cascode_mid cascode_base vss sg13_hv_nmos w=8u l=0.5u $ cascode density
xcascode_base cascode_base vss vss rppd w=0.5u l=59u $ 30 kohm, 0.15 v under the cascode
xcascode_follow vdd cascode_ref tail_cascode vss sg13_hv_nmos w=8u l=0.5u $ diode density, so the line sits where the stack puts it
xcascode_sink tail_cascode nbias vss vss sg13_hv_nmos w=2u l=2u $ half nbias unit, 5 ua
* The input tail couples into the shared bias lines through the wide tail devices, and the
* feedback tail would copy that as common-mode current, so both lines are held by capacitors.
xtail_gate_cap tail_gate vss cap_cmim w=36.4u l=36.4u $ 2 pf
xtail_cascode_cap tail_cascode vss cap_cmim w=36.4u l=36.4u $ 2 pf behind the follower

* catch devices
* When a pair is cut off its tail falls until the tail cascode leaves saturation. A small pmos
* pair on each tail compares the cascode's drain with its source. In normal operation the
* reference side carries the current, and its mirror holds the catch gates at vss. Once the
* cascode's drop is under about 0.1 v a pull-up raises the gates until the catch devices hold
* the tail there, and the sink's current reaches both drains through them, so the gate-node
* balance never depends on the pairs.
xcatch_ip drain_p catch_input tail_input vss sg13_hv_nmos w=16u l=1u ng=2 $ passes 70 ua with its gate pulled up
xcatch_in drain_n catch_input tail_input vss sg13_hv_nmos w=16u l=1u ng=2 $ same as the other side
xcompare_input vss tail_input compare_input compare_input sg13_hv_pmos w=16u l=1u ng=2 $ sixteen times the reference side, so they balance about 0.1 v above the cascode source
xcompare_input_ref sense_input sink_input compare_input compare_input sg13_hv_pmos w=1u l=1u $ reference side, at the cascode source
xcompare_input_feed compare_input pbias vdd vdd sg13_hv_pmos w=0.8u l=4u $ twentieth of a unit, 0.5 ua
xsense_input sense_input sense_input vss vss sg13_hv_nmos w=1u l=2u $ mirror input
xrelease_input catch_input sense_input vss vss sg13_hv_nmos w=4u l=2u $ four times the sense, holds the catch gates at vss against the pull-up
xcatch_input_pull catch_input pbias vdd vdd sg13_hv_pmos w=0.8u l=4u $ twentieth of a unit, 0.5 ua
xcatch_fp drain_p catch_feedback tail_feedback vss sg13_hv_nmos w=16u l=1u ng=2 $ same as in the input tail
xcatch_fn drain_n catch_feedback tail_feedback vss sg13_hv_nmos w=16u l=1u ng=2 $ same as in the input tail
xcompare_feedback vss tail_feedback compare_feedback compare_feedback sg13_hv_pmos w=16u l=1u ng=2 $ same as in the input tail
xcompare_feedback_ref sense_feedback sink_feedback compare_feedback compare_feedback sg13_hv_pmos w=1u l=1u $ same as in the input tail
xcompare_feedback_feed compare_feedback pbias vdd vdd sg13_hv_pmos w=0.8u l=4u $ same as in the input tail
xsense_feedback sense_feedback sense_feedback vss vss sg13_hv_nmos w=1u l=2u $ same as in the input tail
xrelease_feedback catch_feedback sense_feedback vss vss sg13_hv_nmos w=4u l=2u $ same as in the input tail
xcatch_feedback_pull catch_feedback pbias vdd vdd sg13_hv_pmos w=0.8u l=4u $ same as in the input tail

* pair cascodes
xcascode_p gpp ncascode_filtered drain_p vss sg13_hv_nmos w=80u l=0.5u ng=16 $ low drain impedance, the input gate-drain charge lands there
xcascode_n gpn ncascode_filtered drain_n vss sg13_hv_nmos w=80u l=0.5u ng=16 $ same as cascode_p

* cascode gate
* Two pmos followers put the gate two source-gate drops above the input tail, so the pair drains
* track the input common mode over supply and process. The filter between them holds the gate
* above 1 mhz, where the moving drains would push their own capacitance current into the gate
* nodes, and the second follower drives the line, so it is up within a microsecond of the bias.
xshift_feed shift pbias vdd vdd sg13_hv_pmos w=2u l=2u $ quarter unit, 2.5 ua
xshift_follow vss tail_input shift shift sg13_hv_pmos w=2u l=1u $ tail plus about 0.85 v
xshift_filter shift shift_filtered vss rppd w=0.5u l=491u $ 250 kohm
xshift_filter_cap shift_filtered vss cap_cmim w=18.2u l=18.2u $ 0.5 pf, 125 ns
xline_feed ncascode_filtered pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit, 5 ua
xline_follow vss shift_filtered ncascode_filtered ncascode_filtered sg13_hv_pmos w=4u l=1u $ shift plus about 0.85 v
xshift_cap ncascode_filtered vss cap_cmim w=36.4u l=36.4u $ 2 pf

* quiet loads
* Each gate node takes its current from a degenerated source whose gate is set by a scaled
* replica. cmc steers a quarter of the replica current, so the noise of the steering devices is
* common mode and the loop moves the node current by up to 6 %, three times the spread it must span.
xsource_p stack_p source_gate load_p vdd sg13_hv_pmos w=64u l=0.5u ng=16 $ eight times the replica, 160 ua
xsource_n stack_n source_gate load_n vdd sg13_hv_pmos w=64u l=0.5u ng=16 $ same as source_p
xsource_deg_p vdd load_p vss rppd w=16u l=136u $ 2.1 kohm, 0.34 v drop, noise near 4kt/r
xsource_deg_n vdd load_n vss rppd w=16u l=136u $ same as source_deg_p
xsource_cascode_p gpp load_cascode stack_p vdd sg13_hv_pmos w=96u l=0.5u ng=12 $ gate node impedance for a buffer gain within 0.3 %
xsource_cascode_n gpn load_cascode stack_n vdd sg13_hv_pmos w=96u l=0.5u ng=12 $ same as source_cascode_p
xsource_ref source_gate source_gate load_ref vdd sg13_hv_pmos w=8u l=0.5u ng=2 $ two fingers of source_p, 20 ua
xsource_ref_deg vdd load_ref vss rppd w=2u l=136u $ eight times source_deg_p, keeps the gate pole above 20 mhz
xsource_ref_feed source_gate nbias vss vss sg13_hv_nmos w=6u l=2u $ one and a half nbias units, 15 ua
xsteer_sink source_gate steer vss vss sg13_hv_nmos w=2u l=2u $ copies the steer unit, 5 ua at balance
xsteer_diode steer steer vss vss sg13_hv_nmos w=2u l=2u $ mirror input
xsteer_unit steer cmc vdd vdd sg13_hv_pmos w=1u l=0.5u $ half cmo unit, 5 ua at balance

* load cascode gate
* The stack repeats the degeneration drop and the cascode gate-source voltage, then adds 0.35 v,
* so the source drains sit 0.35 v under their degeneration at every corner.
xload_top vdd load_top vss rppd w=0.5u l=137.5u $ 70 kohm, the degeneration drop at 5 ua
xload_diode load_mid load_mid load_top vdd sg13_hv_pmos w=2.67u l=0.5u $ cascode density at 5 ua
xload_shift load_mid load_cascode vss rppd w=0.5u l=137.5u $ 70 kohm, 0.35 v
xload_sink load_cascode nbias vss vss sg13_hv_nmos w=2u l=2u $ half nbias unit, 5 ua

* class-ab output, op side
xm9 gpp abn gnp vss sg13_hv_nmos w=1u l=0.5u $ interface size, 10 ua
xm10 gnp abp gpp vdd sg13_hv_pmos w=3u l=0.5u $ interface size, 10 ua
xfloat_p gnp float_gate float_deg_p vss sg13_hv_nmos w=8u l=2u $ 20 ua
xfloat_deg_p float_deg_p vss vss rppd w=1u l=58u $ 15 kohm, 0.3 v drop
xm11 op gpp vdd vdd sg13_hv_pmos w=14u l=1u ng=2 $ twice the length for flicker noise, 40 ua at tt
xm12 op gnp vss vss sg13_hv_nmos w=5u l=1u $ twice the length for flicker noise, 40 ua at tt

* class-ab output, on side
xm13 gpn abn gnn vss sg13_hv_nmos w=1u l=0.5u $ interface size, 10 ua
xm14 gnn abp gpn vdd sg13_hv_pmos w=3u l=0.5u $ interface size, 10 ua
xfloat_n gnn float_gate float_deg_n vss sg13_hv_nmos w=8u l=2u $ 20 ua
xfloat_deg_n float_deg_n vss vss rppd w=1u l=58u $ same as float_deg_p
xm15 on gpn vdd vdd sg13_hv_pmos w=14u l=1u ng=2 $ same as m11
xm16 on gnn vss vss sg13_hv_nmos w=5u l=1u $ same as m12

* floating sink gate
xfloat_ref float_gate float_gate float_ref_deg vss sg13_hv_nmos w=4u l=2u $ half of float_p
xfloat_ref_deg float_ref_deg vss vss rppd w=1u l=116u $ twice float_deg_p
xfloat_ref_feed float_gate pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit, 10 ua

* compensation
xcomp_p drain_p op cap_cmim w=20u l=20u $ about 0.6 pf; 0.8 pf gave half a degree of differential margin and cost 2.4 db of thd at slow_cold
xcomp_n drain_n on cap_cmim w=20u l=20u $ same as comp_p

.ends fdb_in
