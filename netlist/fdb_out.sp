.subckt fdb_out ip in op on cmc gpp gnp gpn gnn vdd vss nbias pbias abn abp

* input pair
xinput_p drain_p ip tail_ip vss sg13_hv_nmos w=192u l=1u ng=16 $ moderate inversion, source 0.48 V at ss, -40 C and 2.7 V
xinput_n drain_n in tail_in vss sg13_hv_nmos w=192u l=1u ng=16 $ same as input_p
xdegen_ip tail_ip mid_input vss rppd w=2u l=44.4u $ 5.7 kohm, half of the range resistor at 60 uA
xdegen_in mid_input tail_in vss rppd w=2u l=44.4u $ same as degen_ip
xsink_ip tail_ip nbias vss vss sg13_hv_nmos w=24u l=2u ng=6 $ six nbias units, 60 uA, within the iq row
xsink_in tail_in nbias vss vss sg13_hv_nmos w=24u l=2u ng=6 $ same as sink_ip

* feedback pair
xfeedback_p drain_p on tail_on vss sg13_hv_nmos w=192u l=1u ng=16 $ matches the input pair
xfeedback_n drain_n op tail_op vss sg13_hv_nmos w=192u l=1u ng=16 $ matches the input pair
xdegen_op tail_op mid_feedback vss rppd w=2u l=44.4u $ matches degen_ip
xdegen_on mid_feedback tail_on vss rppd w=2u l=44.4u $ matches degen_ip
xsink_op tail_op nbias vss vss sg13_hv_nmos w=24u l=2u ng=6 $ matches sink_ip
xsink_on tail_on nbias vss vss sg13_hv_nmos w=24u l=2u ng=6 $ matches sink_ip

* pair cascodes
xcascode_p gpp ncascode drain_p vss sg13_hv_nmos w=52u l=1u ng=4 $ vdsat 0.27 V at 120 uA, ss and 125 C
xcascode_n gpn ncascode drain_n vss sg13_hv_nmos w=52u l=1u ng=4 $ same as cascode_p

* cascode gate
* The line sits a fixed drop under vdd/2, so the pair drains follow the output common mode
* over supply: 1.51 V at 3.6 V (ff, -40 C), 1.02 V at 2.7 V (ss, 125 C). The feedback pair
* then stays in saturation with O 0.45 V over vcm at 3.6 V, and the cascodes keep their
* headroom under the swinging gate nodes at 2.7 V. A gate that follows either pair's sources
* couples the common modes of z and o through the pair drains and the compensation.
xcascode_feed ncascode pbias vdd vdd sg13_hv_pmos w=3u l=2u $ 3.7 uA
xcascode_diode ncascode ncascode cascode_level vss sg13_hv_nmos w=1.5u l=1u $ cascode density
xcascode_upper vdd cascode_level vss rppd w=0.5u l=393u $ 200 kohm
xcascode_lower cascode_level vss vss rppd w=0.5u l=393u $ 200 kohm, the line's centre at vdd/2
xcascode_pull cascode_level nbias vss vss sg13_hv_nmos w=2.56u l=2u $ 6.4 ua, 2.7 ua net through 100 kohm, 0.27 v under vdd/2

* gate-node loads
xload_p gpp loadgate loadsource_p vdd sg13_hv_pmos w=48u l=2u ng=6 $ 60 uA, six replicas
xload_degen_p vdd loadsource_p vss rppd w=2u l=32u $ 4.2 kohm, 0.25 V
xcontrol_p gpp cmc vdd vdd sg13_hv_pmos w=16u l=0.5u ng=8 $ eight cmo units, 80 uA at balance
xload_n gpn loadgate loadsource_n vdd sg13_hv_pmos w=48u l=2u ng=6 $ same as load_p
xload_degen_n vdd loadsource_n vss rppd w=2u l=32u $ same as load_degen_p
xcontrol_n gpn cmc vdd vdd sg13_hv_pmos w=16u l=0.5u ng=8 $ same as control_p

* load gate
xreplica_degen vdd replica_source vss rppd w=2u l=192u $ six times load_degen
xreplica loadgate loadgate replica_source vdd sg13_hv_pmos w=8u l=2u $ a sixth of a load
xreplica_sink loadgate nbias vss vss sg13_hv_nmos w=4u l=2u $ nbias unit, 10 uA

* class-ab output, op side
xm9 gpp abn gnp vss sg13_hv_nmos w=1u l=0.5u $ interface size, 10 uA
xm10 gnp abp gpp vdd sg13_hv_pmos w=3u l=0.5u $ interface size, 10 uA
xsink_p gnp nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 $ two nbias units, 20 uA
xm11 op gpp vdd vdd sg13_hv_pmos w=12u l=0.5u $ interface size, 80 uA
xm12 op gnp vss vss sg13_hv_nmos w=4u l=0.5u $ interface size, 80 uA

* class-ab output, on side
xm13 gpn abn gnn vss sg13_hv_nmos w=1u l=0.5u $ interface size, 10 uA
xm14 gnn abp gpn vdd sg13_hv_pmos w=3u l=0.5u $ interface size, 10 uA
xsink_n gnn nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 $ two nbias units, 20 uA
xm15 on gpn vdd vdd sg13_hv_pmos w=12u l=0.5u $ interface size, 80 uA
xm16 on gnn vss vss sg13_hv_nmos w=4u l=0.5u $ interface size, 80 uA

* compensation
xcomp_p drain_p op cap_cmim w=11.5u l=11.5u $ about 0.2 pF; 0.26 pF left the second differential loop under 45 degrees on the drawn core
xcomp_n drain_n on cap_cmim w=11.5u l=11.5u $ same as comp_p

* catch devices
* Off in normal operation. When a pair device is cut off its tail falls until its catch device
* conducts, near 0.25 v where the sink still carries its current, so the sink's current still
* reaches that device's drain and the gate-node balance never depends on the pairs.
xcatch_ip drain_p catch_gate tail_ip vss sg13_hv_nmos w=12u l=1u ng=2 $ 60 ua at a modest overdrive
xcatch_in drain_n catch_gate tail_in vss sg13_hv_nmos w=12u l=1u ng=2 $ same as catch_ip
xcatch_on drain_p catch_gate tail_on vss sg13_hv_nmos w=12u l=1u ng=2 $ same as catch_ip
xcatch_op drain_n catch_gate tail_op vss sg13_hv_nmos w=12u l=1u ng=2 $ same as catch_ip
xcatch_feed catch_gate pbias vdd vdd sg13_hv_pmos w=2u l=2u $ quarter pbias unit, 2.5 ua
xcatch_diode catch_gate catch_gate catch_base vss sg13_hv_nmos w=0.5u l=1u $ catch density at 2.5 ua
xcatch_base catch_base vss vss rppd w=0.5u l=196u $ 100 kohm, a catching tail sits near 0.25 v
xcatch_cap catch_gate vss cap_cmim w=18.2u l=18.2u $ 0.5 pf against the drains' coupling

.ends fdb_out
