.subckt fdb_in ip in op on cmc gpp gnp gpn gnn vdd vss nbias pbias abn abp

* input pair
* Each pair is fed at the midpoint of its two degeneration halves, so the sink's noise is
* common mode and never reaches the differential path.
xinput_p drain_p ip source_ip vss sg13_hv_nmos w=128u l=1u ng=8 $ moderate inversion, narrower than 192u to keep the y pin under 0.3 pf
xinput_n drain_n in source_in vss sg13_hv_nmos w=128u l=1u ng=8 $ same as input_p
xdegen_ip source_ip tail_input vss rppd w=4u l=15.3u $ 1.0 kohm half, the 140 ua tail keeps the range of 0.87 kohm at 160 ua
xdegen_in source_in tail_input vss rppd w=4u l=15.3u $ same as degen_ip
xtail_input tail_input tail_cascode sink_input vss sg13_hv_nmos w=224u l=1u ng=28 $ cascode, the input common mode moves the tail
xsink_input sink_input tail_gate vss vss sg13_hv_nmos w=224u l=1u ng=28 $ 140 ua at vdsat near 0.12 v, within the iq row

* feedback pair
xfeedback_p drain_p on source_fp vss sg13_hv_nmos w=128u l=1u ng=8 $ matches the input pair
xfeedback_n drain_n op source_fn vss sg13_hv_nmos w=128u l=1u ng=8 $ matches the input pair
xdegen_fp source_fp tail_feedback vss rppd w=4u l=15.3u $ matches degen_ip
xdegen_fn source_fn tail_feedback vss rppd w=4u l=15.3u $ matches degen_ip
xtail_feedback tail_feedback tail_cascode sink_feedback vss sg13_hv_nmos w=224u l=1u ng=28 $ matches tail_input
xsink_feedback sink_feedback tail_gate vss vss sg13_hv_nmos w=224u l=1u ng=28 $ matches sink_input

* tail bias
* A wide-swing mirror, so the sinks copy the reference at the same 0.2 v drain voltage.
xtail_feed tail_gate pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half pbias unit, 5 ua
xtail_ref_cascode tail_gate tail_cascode tail_ref vss sg13_hv_nmos w=8u l=1u $ one 28th of the tail cascode
xtail_ref tail_ref tail_gate vss vss sg13_hv_nmos w=8u l=1u $ one 28th of the sink
xcascode_feed tail_cascode pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half pbias unit, 5 ua
xcascode_diode tail_cascode tail_cascode cascode_base vss sg13_hv_nmos w=8u l=1u $ cascode density
xcascode_base cascode_base vss vss rppd w=0.5u l=78.6u $ 40 kohm, 0.2 v under the cascode
* The input tail couples into the shared bias lines through the wide tail devices, and the
* feedback tail would copy that as common-mode current, so both lines are held by capacitors.
xtail_gate_cap tail_gate vss cap_cmim w=36.4u l=36.4u $ 2 pf
xtail_cascode_cap tail_cascode vss cap_cmim w=81.4u l=81.4u $ 10 pf

* pair cascodes
xcascode_p gpp ncascode_filtered drain_p vss sg13_hv_nmos w=80u l=0.5u ng=16 $ low drain impedance, the input gate-drain charge lands there
xcascode_n gpn ncascode_filtered drain_n vss sg13_hv_nmos w=80u l=0.5u ng=16 $ same as cascode_p

* cascode gate
* A follower on the input tail sets the gate, so the pair drains track the input common mode over
* supply and process. No current flows into the tail, and the filter holds the gate above 80 khz,
* where the moving drains would push their own capacitance current into the gate nodes.
xshift_feed ncascode pbias vdd vdd sg13_hv_pmos w=2u l=2u $ quarter unit, 2.5 ua
xshift_res ncascode shift vss rppd w=0.5u l=491u $ 250 kohm, 0.62 v
xshift_follow vss tail_input shift shift sg13_hv_pmos w=2u l=1u $ tail plus about 0.85 v
xshift_filter ncascode ncascode_filtered vss rppd w=0.5u l=1964u $ 1 mohm, no dc current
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

* start-up clamp
* With the outputs near vss the feedback pair is cut off and the gate nodes settle high, which
* holds the outputs there. A degenerated pmos pair compares the two tails. Once the feedback tail
* is about 0.15 v below the input tail its current beats the bleeder, and the excess is mirrored
* into sinks at the pair drains that pull the gate nodes down. At equal tails the bleeder takes the
* whole sense current and the sinks carry none. The sink gates carry no capacitor, so the clamp
* lets go as soon as the feedback tail is back. Held on by a capacitor it drove x to the upper
* rail after every release, and the filter cycled back into the cut-off state.
xclamp_supply clamp_top pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit, 5 ua
xclamp_sense clamp_gate tail_feedback clamp_sense_src clamp_sense_src sg13_hv_pmos w=4u l=1u $ small, weak inversion
xclamp_refer vss tail_input clamp_refer_src clamp_refer_src sg13_hv_pmos w=4u l=1u $ same as clamp_sense
xclamp_sense_deg clamp_top clamp_sense_src vss rppd w=0.5u l=78.6u $ 40 kohm, 0.2 v at the full 5 ua
xclamp_refer_deg clamp_top clamp_refer_src vss rppd w=0.5u l=78.6u $ same as clamp_sense_deg
xclamp_bleed clamp_gate nbias vss vss sg13_hv_nmos w=1.6u l=2u $ 4 ua, well above the 2.5 ua at balance
xclamp_diode clamp_gate clamp_gate vss vss sg13_hv_nmos w=1u l=0.5u $ mirror input
xclamp_p drain_p clamp_gate vss vss sg13_hv_nmos w=150u l=0.5u ng=10 $ 150 ua from the full 1 ua of excess
xclamp_n drain_n clamp_gate vss vss sg13_hv_nmos w=150u l=0.5u ng=10 $ same as clamp_p

.ends fdb_in
