.subckt fdcfoa_core yp yn xp xn zp zn op on vcm vdd vss cmxo cmxi cmzo cmzi cmoo cmoi
xuvlo vdd vss enable enable_b uvlo
xbias vdd vss nbias pbias abn abp enable enable_b bias

* input buffer, y to x
xfdb1 yp yn xp xn cmxi g1pp g1np g1pn g1nn vdd vss nbias pbias abn abp fdb_in
* x current copied to z
xmirror g1pp g1np g1pn g1nn xp xn zp zn cmzi vdd vss nbias pbias xzmirror
* output buffer, z to o
xfdb2 zp zn op on cmoi g2pp g2np g2pn g2nn vdd vss nbias pbias abn abp fdb_out

* compensation
xczp zp vss cap_cmim w=51.6u l=51.6u $ 4 pf to vss, 53 degrees of differential margin with the new input buffer
xczn zn vss cap_cmim w=51.6u l=51.6u $ 4 pf

* common-mode loops
xcmx xp xn ocm_level cmxo vdd vss nbias pbias cmfb_x
xcmz zp zn vcm cmzo vdd vss nbias pbias cmfb_z
xcmo op on vcm cmoo ocm_level vdd vss nbias pbias cmfb

* estimated wire loads
cwxp xp vss 15f $ x pin route to rf, rg and the cmx followers
cwxn xn vss 15f $ same as cwxp
cwzp zp vss 10f $ short route inside the core, z mirror to fdb2
cwzn zn vss 10f $ same as cwzp
cwop op vss 15f $ o pin route to rf, c1 and the cmo followers
cwon on vss 15f $ same as cwop
.ends fdcfoa_core
