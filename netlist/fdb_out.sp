.subckt fdb_out ip in op on cmc gpp gnp gpn gnn vdd vss nbias pbias abn abp

* input pair
* At 2.7 V the tails sit near 0.3 V, below the 0.35 V rule, because a wider pair would steer fully
* before 0.5 V differential. They stay in saturation at tt and, just, at ss and -40 C.
xinput_p drain_p ip tail_input vss sg13_hv_nmos w=12u l=2u ng=4 $ gm 0.21 mS at 40 uA, linear to 0.5 V differential
xinput_n drain_n in tail_input vss sg13_hv_nmos w=12u l=2u ng=4 $ same as input_p
xtail_input tail_input nbias vss vss sg13_hv_nmos w=32u l=2u ng=8 $ eight units, 80 uA

* feedback pair
xfeedback_p drain_p on tail_feedback vss sg13_hv_nmos w=12u l=2u ng=4 $ matches the input pair
xfeedback_n drain_n op tail_feedback vss sg13_hv_nmos w=12u l=2u ng=4 $ matches the input pair
xtail_feedback tail_feedback nbias vss vss sg13_hv_nmos w=32u l=2u ng=8 $ eight units, 80 uA

* start-up keeper
* With the outputs stuck near vss the feedback pair is off and the gate nodes can balance there.
* The keeper then passes the feedback tail current through the input pair, which pulls the gate
* nodes down and restarts the loop. With the two tails at one voltage it carries no current.
xkeeper tail_input nbias tail_feedback vss sg13_hv_nmos w=5u l=1u $ restarts with cmc only 0.3 V above balance

* pair cascodes
xcascode_p gpp ncascode drain_p vss sg13_hv_nmos w=20u l=1u ng=4 $ holds the pair drains near 1.1 V
xcascode_n gpn ncascode drain_n vss sg13_hv_nmos w=20u l=1u ng=4 $ same as cascode_p

* gate-node loads
* One fixed unit and nine cmc units per node. The fixed part stays below the 20 uA of the
* floating sink, so cmc alone can pull the outputs back from either rail, even with both pairs
* cut off at power-up.
xsource_p load_p pbias vdd vdd sg13_hv_pmos w=8u l=2u $ one unit, 10 uA
xcontrol_p load_p cmc vdd vdd sg13_hv_pmos w=18u l=0.5u ng=9 $ nine cmo units, 90 uA at balance
xpcascode_p gpp pcascode load_p vdd sg13_hv_pmos w=24u l=0.5u ng=4 $ vdsat 0.27 V at 100 uA
xsource_n load_n pbias vdd vdd sg13_hv_pmos w=8u l=2u $ one unit, 10 uA
xcontrol_n load_n cmc vdd vdd sg13_hv_pmos w=18u l=0.5u ng=9 $ nine cmo units, 90 uA at balance
xpcascode_n gpn pcascode load_n vdd sg13_hv_pmos w=24u l=0.5u ng=4 $ same as pcascode_p

* class-ab output, op side
xm9 gpp abn gnp vss sg13_hv_nmos w=1u l=0.5u $ interface size, 10 uA
xm10 gnp abp gpp vdd sg13_hv_pmos w=3u l=0.5u $ interface size, 10 uA
xsink_p sink_p nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 $ two units, 20 uA
xsink_cascode_p gnp nstack sink_p vss sg13_hv_nmos w=16u l=1u ng=4 $ keeps the sink drain near 0.38 V
xm11 op gpp vdd vdd sg13_hv_pmos w=12u l=0.5u $ interface size, 80 uA
xm12 op gnp vss vss sg13_hv_nmos w=4u l=0.5u $ interface size, 80 uA

* class-ab output, on side
xm13 gpn abn gnn vss sg13_hv_nmos w=1u l=0.5u $ interface size, 10 uA
xm14 gnn abp gpn vdd sg13_hv_pmos w=3u l=0.5u $ interface size, 10 uA
xsink_n sink_n nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 $ two units, 20 uA
xsink_cascode_n gnn nstack sink_n vss sg13_hv_nmos w=16u l=1u ng=4 $ same as sink_cascode_p
xm15 on gpn vdd vdd sg13_hv_pmos w=12u l=0.5u $ interface size, 80 uA
xm16 on gnn vss vss sg13_hv_nmos w=4u l=0.5u $ interface size, 80 uA

* compensation
* The capacitors return to the cascode sources, not to the output gates. Gate Miller barely splits
* the pole that the 3 pF adc load sets, and here the loop stays near 150 MHz at 10 % overshoot.
xcomp_p drain_p op cap_cmim w=13u l=13u $ about 0.26 pF
xcomp_n drain_n on cap_cmim w=13u l=13u $ same as comp_p

* cascode gates
xnfeed ncascode pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit, 10 uA
xnupper ncascode ncascode nstack vss sg13_hv_nmos w=16u l=1u ng=2 $ near weak inversion, 1.0 V
xnlower nstack nstack vss vss sg13_hv_nmos w=2u l=4u $ 1.24 V, also the sink cascode gate
xpfeed pcascode nbias vss vss sg13_hv_nmos w=4u l=2u $ nbias unit, 10 uA
xpdiode pcascode pcascode vdd vdd sg13_hv_pmos w=1.5u l=2u $ vdd - 1.62 V, loads near vdd - 0.46 V

.ends fdb_out
