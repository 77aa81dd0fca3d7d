.subckt cmfb_core sp sn level average cmo tail_average tail_reference vdd vss nbias pbias

* input followers
* Each follower runs on two half units in series, about 2.5 uA. The stack also keeps the sensed
* common mode low enough under vdd that the pair below stays in saturation when o is at vdd.
xsupply_sp_upper supply_sp pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit
xsupply_sp_lower follow_sp pbias supply_sp vdd sg13_hv_pmos w=4u l=2u $ second half unit in series
xfollow_sp vss sp follow_sp follow_sp sg13_hv_pmos w=6u l=0.5u $ well at source, small load on sp
xsupply_sn_upper supply_sn pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit
xsupply_sn_lower follow_sn pbias supply_sn vdd sg13_hv_pmos w=4u l=2u $ second half unit in series
xfollow_sn vss sn follow_sn follow_sn sg13_hv_pmos w=6u l=0.5u $ same as sp

* averaging
xaverage_sp follow_sp average vss rppd w=0.5u l=768u $ 390 kohm, 0.8 uA at 0.6 V differential, a third of the follower current
xaverage_sn follow_sn average vss rppd w=0.5u l=768u $ equal to sp
xbypass_sp follow_sp average cap_cmim w=14u l=14u $ 300 fF, flat average above 1.5 MHz
xbypass_sn follow_sn average cap_cmim w=14u l=14u $ equal to sp

* proportional path
* The pair sets the loop speed against the cmo units of each consumer. Its transconductance
* alone would leave tens of mV of common-mode error, so the integrating path below removes
* the static part. The degeneration between the tails belongs to each loop's cell.
xpair_average cmo average tail_average vss sg13_hv_nmos w=8u l=1u $ gm near 100 uS at 10 uA
xpair_reference balance level tail_reference vss sg13_hv_nmos w=8u l=1u $ equal to average
xtail_average tail_average nbias vss vss sg13_hv_nmos w=4u l=2u $ unit, 10 uA
xtail_reference tail_reference nbias vss vss sg13_hv_nmos w=4u l=2u $ unit, 10 uA

* integrating path
xint_average int_mirror average int_tail vss sg13_hv_nmos w=8u l=1u $ undegenerated, gm near 40 uS
xint_reference integrator level int_tail vss sg13_hv_nmos w=8u l=1u $ equal to int_average
xint_tail int_tail nbias vss vss sg13_hv_nmos w=2u l=2u $ half unit, 5 uA
xint_diode int_mirror int_mirror vdd vdd sg13_hv_pmos w=4u l=2u $ half unit at 2.5 uA
xint_load integrator int_mirror vdd vdd sg13_hv_pmos w=4u l=2u $ mirror of int_diode
xint_cap integrator vss cap_cmim w=58u l=58u $ 5 pf, integral zero near 1.5 mhz

* bounded share
* The integrator steers a degenerated pair on its own 3 uA of tails against a replica of the
* mirror's diode, the voltage it rests at when balanced, and a mirror of twice the far side's
* current is taken from the output diode. However far the integrator has wound, the diode moves by at
* most 3 uA either way from the middle of that range, which covers the 1.4 to 3.4 uA that the
* loops need over the corners. The mirror's own diode moves with the sensed common mode, and as
* the reference it cost the o loop 23 degrees.
xint_share vdd integrator share_share vss sg13_hv_nmos w=4u l=1u $ weak inversion
xint_dump share_mirror share_level share_dump vss sg13_hv_nmos w=4u l=1u $ equal to int_share
xint_share_degen share_share share_dump vss rppd w=0.5u l=588u $ 300 kohm, about 6 uS into cmo with the mirror
xint_share_tail share_share nbias vss vss sg13_hv_nmos w=1.2u l=4u $ 0.15 unit, 1.5 uA
xint_dump_tail share_dump nbias vss vss sg13_hv_nmos w=1.2u l=4u $ 0.15 unit, 1.5 uA
xint_mirror_diode share_mirror share_mirror vdd vdd sg13_hv_pmos w=1u l=2u $ mirror input
xint_source cmo share_mirror vdd vdd sg13_hv_pmos w=2u l=2u $ twice the input, 0 to 6 uA
xshare_diode share_level share_level vdd vdd sg13_hv_pmos w=1.6u l=2u $ int_diode's density, the level the integrator rests at
xshare_sink share_level nbias vss vss sg13_hv_nmos w=0.8u l=4u $ tenth of a unit, 1 ua

* anti-windup
* While a loop is saturated (at power-up, or with a pair cut off) cint would run to a rail. Two
* followers from the replica level hold it within about one threshold of where the share is
* steered fully either way, so it comes back within a microsecond of release.
xint_floor vdd share_level integrator vss sg13_hv_nmos w=2u l=1u $ off in normal operation
xint_ceiling vss share_level integrator integrator sg13_hv_pmos w=2u l=1u $ off in normal operation

* output diode and its twin
xoutput cmo cmo vdd vdd sg13_hv_pmos w=1.6u l=0.5u $ 0.8 cmo unit: 8 uA here is 10 uA in each consumer unit
xbalance balance balance vdd vdd sg13_hv_pmos w=2u l=0.5u $ keeps both pair drains near equal at 10 uA

.ends cmfb_core

* output loop, against vcm; average is brought out as the x loop's reference
.subckt cmfb sp sn vcm cmo average vdd vss nbias pbias
xsupply_vcm_upper supply_vcm pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit
xsupply_vcm_lower follow_vcm pbias supply_vcm vdd sg13_hv_pmos w=4u l=2u $ second half unit in series
xfollow_vcm vss vcm follow_vcm follow_vcm sg13_hv_pmos w=6u l=0.5u $ matches the sensing followers
xcore sp sn follow_vcm average cmo tail_average tail_reference vdd vss nbias pbias cmfb_core
xdegenerate tail_average tail_reference vss rppd w=0.5u l=202u $ 105 kohm, about 8 uS to cmo
xlead tail_average tail_reference cap_cmim w=6u l=6u $ 55 ff, zero near 30 mhz for phase lead
.ends cmfb

* z loop, against vcm
* On the drawn core the wiring couples Z to fdb_out's tails and pair drains, and with 105 kOhm
* the Z loop kept 36 to 57 degrees. A quarter of the degeneration moves the integral zero of the
* loop well under its crossover.
.subckt cmfb_z sp sn vcm cmo vdd vss nbias pbias
xsupply_vcm_upper supply_vcm pbias vdd vdd sg13_hv_pmos w=4u l=2u $ half unit
xsupply_vcm_lower follow_vcm pbias supply_vcm vdd sg13_hv_pmos w=4u l=2u $ second half unit in series
xfollow_vcm vss vcm follow_vcm follow_vcm sg13_hv_pmos w=6u l=0.5u $ matches the sensing followers
xcore sp sn follow_vcm average cmo tail_average tail_reference vdd vss nbias pbias cmfb_core
xdegenerate tail_average tail_reference vss rppd w=0.5u l=50.5u $ 26 kohm, four times the proportional gain of cmfb
xlead tail_average tail_reference cap_cmim w=6u l=6u $ 55 ff as in cmfb, its zero now near 110 mhz
.ends cmfb_z

* x loop, against the output loop's average
* Comparing X with O instead of vcm leaves no common-mode current in Rf, so Z never has to
* absorb one while the loops settle. The reference is the o loop's averaging node, which
* carries the same follower shift as this cell's own average.
.subckt cmfb_x sp sn level cmo vdd vss nbias pbias
xcore sp sn level average cmo tail_average tail_reference vdd vss nbias pbias cmfb_core
xdegenerate tail_average tail_reference vss rppd w=0.5u l=202u $ 105 kohm, as in cmfb
xlead tail_average tail_reference cap_cmim w=6u l=6u $ 55 ff, as in cmfb
.ends cmfb_x
