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
* The pair drains sit at 0.3 vdd plus 0.22 V: high enough for the pair at 3.6 V, low enough
* for the cascodes under the swinging gate nodes at 2.7 V. A gate that follows either pair's
* sources couples the common modes of z and o through the pair drains and the compensation.
xcascode_feed ncascode pbias vdd vdd sg13_hv_pmos w=3u l=2u $ 3.7 uA
xcascode_diode ncascode ncascode cascode_level vss sg13_hv_nmos w=1.5u l=1u $ cascode density
xcascode_upper vdd cascode_level vss rppd w=0.5u l=393u $ 200 kohm
xcascode_lower cascode_level vss vss rppd w=0.5u l=167u $ 85 kohm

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

* clamp
* With the output near vss the feedback pair is off and the gate nodes take in more than they
* pass on. The sense device then wins over the reference, whose source sits 0.3 V higher, and
* the clamp pulls both pair drains down until the feedback sources rise again. In normal
* operation the idle sink keeps the mirror gate at vss, so the clamp adds no transconductance.
xclamp_feed clamp_common pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit, 10 uA
xclamp_reference vss mid_input clamp_common clamp_common sg13_hv_pmos w=32u l=1u $ weak inversion, own well
xclamp_offset clamp_common clamp_shift vss rppd w=0.5u l=115u $ 58 kohm at 5 uA, 0.29 V
xclamp_bleed clamp_shift nbias vss vss sg13_hv_nmos w=2u l=2u $ half nbias unit, 5 uA
xclamp_sense clamp_gate mid_feedback clamp_shift clamp_shift sg13_hv_pmos w=32u l=1u $ matches clamp_reference, own well
xclamp_idle clamp_gate nbias vss vss sg13_hv_nmos w=1u l=2u $ 2.5 uA, so the clamp lets go soon after o is back; 0.6 uA held it on for microseconds
xclamp_diode clamp_gate clamp_gate vss vss sg13_hv_nmos w=0.5u l=0.5u $ mirror input
xclamp_p drain_p clamp_gate vss vss sg13_hv_nmos w=40u l=0.5u ng=8 $ 80 times the mirror input
xclamp_n drain_n clamp_gate vss vss sg13_hv_nmos w=40u l=0.5u ng=8 $ same as clamp_p

.ends fdb_out
