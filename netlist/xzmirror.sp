.subckt xzmirror gpp gnp gpn gnn xp xn zp zn cmzi vdd vss nbias pbias

* The replicas must match the fdb_in output devices in finger count and orientation as well as size.
* zp side
xpreplica_zp pmid_zp gpp vdd vdd sg13_hv_pmos w=14u l=1u ng=2 $ copy of the op output pmos, 40 ua
xnreplica_zp nmid_zp gnp vss vss sg13_hv_nmos w=5u l=1u $ copy of the op output nmos, 40 ua
xsource_zp pmid_zp pbias vdd vdd sg13_hv_pmos w=12.8u l=2u ng=2 $ 1.6 pbias units, 16 ua
xsink_zp nmid_zp sinkgate vss vss sg13_hv_nmos w=16u l=1u ng=8 $ eight diodes, 20 ua at balance
xpcascode_zp zp pcascode_zp pmid_zp pmid_zp sg13_hv_pmos w=24u l=0.5u ng=2 $ density of plower, 60 ua
xncascode_zp zp ncascode_zp nmid_zp vss sg13_hv_nmos w=16u l=0.5u ng=2 $ vdsat near 0.17 v at 60 ua

* zn side
xpreplica_zn pmid_zn gpn vdd vdd sg13_hv_pmos w=14u l=1u ng=2 $ copy of the on output pmos, 40 ua
xnreplica_zn nmid_zn gnn vss vss sg13_hv_nmos w=5u l=1u $ copy of the on output nmos, 40 ua
xsource_zn pmid_zn pbias vdd vdd sg13_hv_pmos w=12.8u l=2u ng=2 $ 1.6 pbias units, 16 ua
xsink_zn nmid_zn sinkgate vss vss sg13_hv_nmos w=16u l=1u ng=8 $ eight diodes, 20 ua at balance
xpcascode_zn zn pcascode_zn pmid_zn pmid_zn sg13_hv_pmos w=24u l=0.5u ng=2 $ density of plower, 60 ua
xncascode_zn zn ncascode_zn nmid_zn vss sg13_hv_nmos w=16u l=0.5u ng=2 $ vdsat near 0.17 v at 60 ua

* common-mode sink
* The offset sink takes three quarters of the cmo unit before the diode sees it, so a quarter of
* the unit current swings the sinks by their full value. The z loop gets four times the gain of a
* plain mirror without more sink current, and the extra gain sits where its noise is common mode.
xcontrol sinkgate cmzi vdd vdd sg13_hv_pmos w=2u l=0.5u $ one cmo unit, 10 ua at balance
xoffset sinkgate nbias vss vss sg13_hv_nmos w=3u l=2u $ three quarters of an nbias unit
xsinkdiode sinkgate sinkgate vss vss sg13_hv_nmos w=2u l=1u $ one finger of sink_zp, 2.5 ua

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

* replica limits
* A replica copies the gate voltage of its output device, so with X near a rail, where that
* device is in triode, a saturated replica would carry far more. Each cascode gate is fed from
* its shared line through a resistor, and a follower from X pulls it toward X once X leaves
* its range, so the replica then sits in triode beside its output device. In normal operation
* the followers carry no current.
xnfeed_zp ncascode ncascode_zp vss rppd w=0.5u l=196u $ 100 kohm, no dc current
xnlimit_zp vss xp ncascode_zp ncascode_zp sg13_hv_pmos w=2u l=1u $ acts below about 0.85 v
xpfeed_zp pcascode pcascode_zp vss rppd w=0.5u l=196u $ 100 kohm, no dc current
xplimit_zp vdd xp pcascode_zp vss sg13_hv_nmos w=2u l=1u $ acts above about vdd - 0.8 v
xnfeed_zn ncascode ncascode_zn vss rppd w=0.5u l=196u $ same as nfeed_zp
xnlimit_zn vss xn ncascode_zn ncascode_zn sg13_hv_pmos w=2u l=1u $ same as nlimit_zp
xpfeed_zn pcascode pcascode_zn vss rppd w=0.5u l=196u $ same as pfeed_zp
xplimit_zn vdd xn pcascode_zn vss sg13_hv_nmos w=2u l=1u $ same as plimit_zp

.ends xzmirror
