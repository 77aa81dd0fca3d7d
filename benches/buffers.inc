* each buffer alone with the parts of the core that bias and load it, named as in fdcfoa_core
* so that the generated operating-point guesses carry over

* the filter's core is drawn, so the buffers alone are the block schematics
.include netlist/uvlo.sp
.include netlist/bias.sp
.include netlist/fdb_in.sp
.include netlist/fdb_out.sp
.include netlist/xzmirror.sp
.include netlist/cmfb.sp

* input buffer: bias cell, x common-mode loop, and the z replicas with their own loop
.subckt bufin_alone ip in op on vcm vdd vss
xuvlo vdd vss enable enable_b uvlo
xbias vdd vss nbias pbias abn abp enable enable_b bias
xfdb1 ip in op on cmxi g1pp g1np g1pn g1nn vdd vss nbias pbias abn abp fdb_in
xmirror g1pp g1np g1pn g1nn op on zp zn cmzi vdd vss nbias pbias xzmirror
xczp zp vss cap_cmim w=51.6u l=51.6u
xczn zn vss cap_cmim w=51.6u l=51.6u
* o held at vcm: the x loop's reference is an o loop cell that senses vcm
xcmref vcm vcm vcm cmref ocm_level vdd vss nbias pbias cmfb
xcmx op on ocm_level cmxi vdd vss nbias pbias cmfb_x
xcmz zp zn vcm cmzi vdd vss nbias pbias cmfb_z
.ends bufin_alone

* output buffer: bias cell and o common-mode loop
.subckt bufout_alone ip in op on vcm vdd vss
xuvlo vdd vss enable enable_b uvlo
xbias vdd vss nbias pbias abn abp enable enable_b bias
xfdb2 ip in op on cmoi g2pp g2np g2pn g2nn vdd vss nbias pbias abn abp fdb_out
xcmo op on vcm cmoi ocm_level vdd vss nbias pbias cmfb
.ends bufout_alone

* loads of op-amp 1's input buffer: rf to o1, here held at vcm, and rg
.subckt bufin_load xp xn vcm vss
xrfp xp vcm vss rppd w=4u l=18.25u
xrfn xn vcm vss rppd w=4u l=18.25u
xrg xp xn vss rppd w=2u l=50.3u
.ends bufin_load

* loads of op-amp 2's output buffer: rf and rg, c1 into the section's input network, riso and
* the adc
.subckt bufout_load op on vcm vss
xrfp op xp vss rppd w=4u l=18.25u
xrfn on xn vss rppd w=4u l=18.25u
xrg xp xn vss rppd w=4u l=42u
xc1p op ap cap_cmim w=70.66u l=70.66u
xc1n on an cap_cmim w=70.66u l=70.66u
xrap ap vcm vss rppd w=2u l=29.57u
xran an vcm vss rppd w=2u l=29.57u
xrbp ap yp vss rppd w=2u l=29.57u
xrbn an yn vss rppd w=2u l=29.57u
xcgp yp vss cap_cmim w=70.66u l=70.66u
xcgn yn vss cap_cmim w=70.66u l=70.66u
xisop op outp vss rppd w=4u l=3.59u
xison on outn vss rppd w=4u l=3.59u
radcp outp adcp 50
cadcp adcp vss 3p
radcn outn adcn 50
cadcn adcn vss 3p
.ends bufout_load
