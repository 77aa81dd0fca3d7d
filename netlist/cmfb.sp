.subckt cmfb sp sn vcm cmo vdd vss nbias pbias

* input followers
* Each follower runs on two pbias units in series (about 5 uA) to keep the cell within 40 uA.
xsupply_sp_upper supply_sp pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit
xsupply_sp_lower follow_sp pbias supply_sp vdd sg13_hv_pmos w=8u l=2u $ second unit in series
xfollow_sp vss sp follow_sp follow_sp sg13_hv_pmos w=6u l=0.5u $ well at source, small load on sp
xsupply_sn_upper supply_sn pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit
xsupply_sn_lower follow_sn pbias supply_sn vdd sg13_hv_pmos w=8u l=2u $ second unit in series
xfollow_sn vss sn follow_sn follow_sn sg13_hv_pmos w=6u l=0.5u $ same as sp

* reference follower
xsupply_vcm_upper supply_vcm pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit
xsupply_vcm_lower follow_vcm pbias supply_vcm vdd sg13_hv_pmos w=8u l=2u $ second unit in series
xfollow_vcm vss vcm follow_vcm follow_vcm sg13_hv_pmos w=6u l=0.5u $ matches the sensing followers

* averaging
xaverage_sp follow_sp average vss rppd w=0.5u l=384u $ 195 kohm, 1.5 uA at 0.6 V differential
xaverage_sn follow_sn average vss rppd w=0.5u l=384u $ equal to sp
xbypass_sp follow_sp average cap_cmim w=14u l=14u $ 300 fF, flat average above 3 MHz
xbypass_sn follow_sn average cap_cmim w=14u l=14u $ equal to sp

* proportional path
* The pair sets the loop speed against the cmo units of each consumer. Its transconductance
* alone would leave tens of mV of common-mode error, so the integrating path below removes
* the static part.
xpair_average cmo average tail_average vss sg13_hv_nmos w=8u l=1u $ gm near 100 uS at 10 uA
xpair_reference balance follow_vcm tail_reference vss sg13_hv_nmos w=8u l=1u $ equal to average
xdegenerate tail_average tail_reference vss rppd w=0.5u l=202u $ 105 kohm, about 8 uS to cmo
xlead tail_average tail_reference cap_cmim w=6u l=6u $ 55 ff, zero near 30 mhz for phase lead
xtail_average tail_average nbias vss vss sg13_hv_nmos w=4u l=2u $ unit, 10 uA
xtail_reference tail_reference nbias vss vss sg13_hv_nmos w=4u l=2u $ unit, 10 uA

* integrating path
* A slow transconductor charges cint, whose voltage sets a pmos that takes current away from
* the output diode, 2 uA at balance. Its range starts at zero at every supply, and with the
* pair steered off cmo still falls to zero current.
xint_average int_mirror average int_tail vss sg13_hv_nmos w=8u l=1u $ undegenerated, gm near 40 uS
xint_reference integrator follow_vcm int_tail vss sg13_hv_nmos w=8u l=1u $ equal to int_average
xint_tail int_tail nbias vss vss sg13_hv_nmos w=2u l=2u $ half unit, 5 uA
xint_diode int_mirror int_mirror vdd vdd sg13_hv_pmos w=4u l=2u $ half unit at 2.5 uA
xint_load integrator int_mirror vdd vdd sg13_hv_pmos w=4u l=2u $ mirror of int_diode
xint_cap integrator vss cap_cmim w=58u l=58u $ 5 pf, integral zero near 1.5 mhz
xint_source cmo integrator int_degenerated vdd sg13_hv_pmos w=2u l=1u $ 0 to 4 uA at 2.7 V, 0 to 8 uA at 3.6 V
xint_degenerate vdd int_degenerated vss rppd w=0.5u l=192u $ 100 kohm sets the gate range

* anti-windup
* While a loop is saturated (at power-up, or with a feedback pair cut off) cint would run down
* to vss, and on release drive its common mode to the far rail. A follower from the reference
* holds it under its working level, about 0.4 V under at ss, -40 C and 2.7 V.
xint_floor vdd follow_vcm integrator vss sg13_hv_nmos w=2u l=1u $ off in normal operation, 0.4 v from conducting at ss, -40 c

* output diode and its twin
xoutput cmo cmo vdd vdd sg13_hv_pmos w=1.6u l=0.5u $ 0.8 cmo unit: 8 uA here is 10 uA in each consumer unit
xbalance balance balance vdd vdd sg13_hv_pmos w=2u l=0.5u $ keeps both pair drains near equal at 10 uA

.ends cmfb

* The cell of the Z loop. On the drawn core the wiring couples Z to fdb_out's tails and pair
* drains, and with cmfb's 105 kOhm the Z loop kept 36 to 57 degrees. A quarter of the
* degeneration moves the integral zero of the loop well under its crossover: 88 to 103 degrees
* on the extracted core at the four corners (corestb, final CI run in the design notes). Only
* the degeneration differs from cmfb; it is a copy because the layout script and the lvs
* schematic take no subcircuit parameters.
.subckt cmfb_z sp sn vcm cmo vdd vss nbias pbias

* input followers
* Each follower runs on two pbias units in series (about 5 uA) to keep the cell within 40 uA.
xsupply_sp_upper supply_sp pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit
xsupply_sp_lower follow_sp pbias supply_sp vdd sg13_hv_pmos w=8u l=2u $ second unit in series
xfollow_sp vss sp follow_sp follow_sp sg13_hv_pmos w=6u l=0.5u $ well at source, small load on sp
xsupply_sn_upper supply_sn pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit
xsupply_sn_lower follow_sn pbias supply_sn vdd sg13_hv_pmos w=8u l=2u $ second unit in series
xfollow_sn vss sn follow_sn follow_sn sg13_hv_pmos w=6u l=0.5u $ same as sp

* reference follower
xsupply_vcm_upper supply_vcm pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit
xsupply_vcm_lower follow_vcm pbias supply_vcm vdd sg13_hv_pmos w=8u l=2u $ second unit in series
xfollow_vcm vss vcm follow_vcm follow_vcm sg13_hv_pmos w=6u l=0.5u $ matches the sensing followers

* averaging
xaverage_sp follow_sp average vss rppd w=0.5u l=384u $ 195 kohm, 1.5 uA at 0.6 V differential
xaverage_sn follow_sn average vss rppd w=0.5u l=384u $ equal to sp
xbypass_sp follow_sp average cap_cmim w=14u l=14u $ 300 fF, flat average above 3 MHz
xbypass_sn follow_sn average cap_cmim w=14u l=14u $ equal to sp

* proportional path
* The pair sets the loop speed against the cmo units of each consumer. Its transconductance
* alone would leave tens of mV of common-mode error, so the integrating path below removes
* the static part.
xpair_average cmo average tail_average vss sg13_hv_nmos w=8u l=1u $ gm near 100 uS at 10 uA
xpair_reference balance follow_vcm tail_reference vss sg13_hv_nmos w=8u l=1u $ equal to average
xdegenerate tail_average tail_reference vss rppd w=0.5u l=50.5u $ 26 kohm, four times the proportional gain of cmfb
xlead tail_average tail_reference cap_cmim w=6u l=6u $ 55 ff as in cmfb, its zero now near 110 mhz
xtail_average tail_average nbias vss vss sg13_hv_nmos w=4u l=2u $ unit, 10 uA
xtail_reference tail_reference nbias vss vss sg13_hv_nmos w=4u l=2u $ unit, 10 uA

* integrating path
* A slow transconductor charges cint, whose voltage sets a pmos that takes current away from
* the output diode, 2 uA at balance. Its range starts at zero at every supply, and with the
* pair steered off cmo still falls to zero current.
xint_average int_mirror average int_tail vss sg13_hv_nmos w=8u l=1u $ undegenerated, gm near 40 uS
xint_reference integrator follow_vcm int_tail vss sg13_hv_nmos w=8u l=1u $ equal to int_average
xint_tail int_tail nbias vss vss sg13_hv_nmos w=2u l=2u $ half unit, 5 uA
xint_diode int_mirror int_mirror vdd vdd sg13_hv_pmos w=4u l=2u $ half unit at 2.5 uA
xint_load integrator int_mirror vdd vdd sg13_hv_pmos w=4u l=2u $ mirror of int_diode
xint_cap integrator vss cap_cmim w=58u l=58u $ 5 pf, integral zero near 1.5 mhz
xint_source cmo integrator int_degenerated vdd sg13_hv_pmos w=2u l=1u $ 0 to 4 uA at 2.7 V, 0 to 8 uA at 3.6 V
xint_degenerate vdd int_degenerated vss rppd w=0.5u l=192u $ 100 kohm sets the gate range

* anti-windup
* While a loop is saturated (at power-up, or with a feedback pair cut off) cint would run down
* to vss, and on release drive its common mode to the far rail. A follower from the reference
* holds it under its working level, about 0.4 V under at ss, -40 C and 2.7 V.
xint_floor vdd follow_vcm integrator vss sg13_hv_nmos w=2u l=1u $ off in normal operation, 0.4 v from conducting at ss, -40 c

* output diode and its twin
xoutput cmo cmo vdd vdd sg13_hv_pmos w=1.6u l=0.5u $ 0.8 cmo unit: 8 uA here is 10 uA in each consumer unit
xbalance balance balance vdd vdd sg13_hv_pmos w=2u l=0.5u $ keeps both pair drains near equal at 10 uA

.ends cmfb_z
