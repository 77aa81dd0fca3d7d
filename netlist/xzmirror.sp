.subckt xzmirror gpp gnp gpn gnn zp zn cmzi vdd vss nbias pbias

* The replicas must match the fdb output devices in finger count as well as size.
* zp side
xpreplica_zp pmid_zp gpp vdd vdd sg13_hv_pmos w=12u l=0.5u $ copy of the op output pmos
xnreplica_zp nmid_zp gnp vss vss sg13_hv_nmos w=4u l=0.5u $ copy of the op output nmos
xsource_zp pmid_zp pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=5 $ five pbias units, 50 uA
xsink_zp nmid_zp sinkgate vss vss sg13_hv_nmos w=15u l=1u ng=5 $ five 3u fingers
xpcascode_zp zp pcascode pmid_zp pmid_zp sg13_hv_pmos w=32u l=0.5u ng=4 $ vdsat 0.23 V at 90 uA, well at source
xncascode_zp zp ncascode nmid_zp vss sg13_hv_nmos w=32u l=0.5u ng=4 $ vdsat 0.17 V at 90 uA

* zn side
xpreplica_zn pmid_zn gpn vdd vdd sg13_hv_pmos w=12u l=0.5u $ copy of the on output pmos
xnreplica_zn nmid_zn gnn vss vss sg13_hv_nmos w=4u l=0.5u $ copy of the on output nmos
xsource_zn pmid_zn pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=5 $ five pbias units, 50 uA
xsink_zn nmid_zn sinkgate vss vss sg13_hv_nmos w=15u l=1u ng=5 $ five 3u fingers
xpcascode_zn zn pcascode pmid_zn pmid_zn sg13_hv_pmos w=32u l=0.5u ng=4 $ vdsat 0.23 V at 90 uA, well at source
xncascode_zn zn ncascode nmid_zn vss sg13_hv_nmos w=32u l=0.5u ng=4 $ vdsat 0.17 V at 90 uA

* common-mode sink
* The sinks run at 5/4 of the cmzi current (50 uA at balance), so the z loop reaches about
* 40 uS against the 4 pF compensation at each z. Both replicas sit at lower drain
* voltages than the fdb outputs and the nmos loses about 3 uA more, which the extra sink returns.
xcontrol sinkgate cmzi vdd vdd sg13_hv_pmos w=8u l=0.5u ng=4 $ four cmo units, 40 uA at balance
xsinkdiode sinkgate sinkgate vss vss sg13_hv_nmos w=12u l=1u ng=4 $ four 3u fingers

* nmos cascode bias
* The gate sits halfway between a two-diode stack and a pmos diode, so the replica drain follows
* vdd/2 and stays about 0.6 V below the fdb output drain at every supply.
xnfeed nstack_top pbias vdd vdd sg13_hv_pmos w=8u l=2u $ pbias unit, 10 uA
xnupper nstack_top nstack_top nstack vss sg13_hv_nmos w=2u l=0.5u $ 0.88 V at 10 uA
xnlower nstack nstack vss vss sg13_hv_nmos w=2u l=0.5u $ same as upper
xpfeed pdiode nbias vss vss sg13_hv_nmos w=4u l=2u $ nbias unit, 10 uA
xpdiode pdiode pdiode vdd vdd sg13_hv_pmos w=8u l=2u $ unit, vdd - 1.1 V
xsplit_upper pdiode ncascode vss rppd w=0.5u l=480u $ 244 kohm, under 1.5 uA across supply
xsplit_lower ncascode nstack_top vss rppd w=0.5u l=480u $ equal to upper

* pmos cascode bias
xpcascode_feed pcascode nbias vss vss sg13_hv_nmos w=4u l=2u $ nbias unit, 10 uA
xplower pcascode pcascode pstack pstack sg13_hv_pmos w=4u l=0.5u $ cascode density, well at source
xpupper pstack pstack vdd vdd sg13_hv_pmos w=20u l=0.5u $ sets 0.7 V on the replica pmos

.ends xzmirror
