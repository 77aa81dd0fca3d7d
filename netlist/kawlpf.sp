.subckt kawlpf inp inn outp outn vcm vdd vss

* section 1, k1 = 1.34 with c1 at 0.9 of cg
* The op-amps add q to both sections. Section 2's gain is lowered to take out most of it, and
* section 1 carries the gain it loses. With k2 at 1.89 the knee was too soft for the 10 mhz
* rejection at fast_cold (19.2 db); k2 = 1.95 and c1 at 0.9 of cg give 20.4 db with 0.22 to
* 0.30 db of peaking, and keep the second differential loop above 45 degrees.
xr1ap inp a1p vss rppd w=2u l=32.22u    $ 4.20 kohm, the 100 ohm source brings it to r1
xr1an inn a1n vss rppd w=2u l=32.22u    $ same as r1ap
xr1bp a1p y1p vss rppd w=2u l=33.11u   $ r1 = 4.32 kohm
xr1bn a1n y1n vss rppd w=2u l=33.11u   $ r1
xc1p a1p o1p cap_cmim w=67.0u l=67.0u  $ c1 = 6.75 pf
xc1n a1n o1n cap_cmim w=67.0u l=67.0u  $ c1
xcg1p y1p vss cap_cmim w=70.66u l=70.66u $ cg = 7.5 pf to vss, never across y+ and y-
xcg1n y1n vss cap_cmim w=70.66u l=70.66u $ cg

xa1 y1p y1n x1p x1n z1p z1n o1p o1n vcm vdd vss fdcfoa
xrf1p o1p x1p vss rppd w=4u l=22.81u   $ rf = 1.5 kohm sets the loop bandwidth, 1.2 kohm left the drawn core under 45 degrees of differential margin
xrf1n o1n x1n vss rppd w=4u l=22.81u   $ rf
xrg1 x1p x1n vss rppd w=2u l=71.4u   $ 9.29 kohm, k1 = 1.34 with the 100 kohm that the x pin shows per side

* section 2, k2 = 1.95 and equal capacitors
xr2ap o1p a2p vss rppd w=2u l=29.94u  $ r2 = 3.91 kohm centres f-3db at 4.265 mhz with the drawn op-amps in place
xr2an o1n a2n vss rppd w=2u l=29.94u  $ r2
xr2bp a2p y2p vss rppd w=2u l=29.94u  $ r2
xr2bn a2n y2n vss rppd w=2u l=29.94u  $ r2
xc2p a2p o2p cap_cmim w=70.66u l=70.66u  $ 7.5 pf
xc2n a2n o2n cap_cmim w=70.66u l=70.66u  $ 7.5 pf
xcg2p y2p vss cap_cmim w=70.66u l=70.66u $ 7.5 pf
xcg2n y2n vss cap_cmim w=70.66u l=70.66u $ 7.5 pf

xa2 y2p y2n x2p x2n z2p z2n o2p o2n vcm vdd vss fdcfoa
xrf2p o2p x2p vss rppd w=4u l=22.81u   $ rf
xrf2n o2n x2n vss rppd w=4u l=22.81u   $ rf
xrg2 x2p x2n vss rppd w=4u l=49.1u    $ 3.21 kohm, k2 = 1.95, lowered for the q that the op-amp bandwidth adds

* adc isolation, outside the op-amp loop
xrisop o2p outp vss rppd w=4u l=3.59u  $ 250 ohm
xrison o2n outn vss rppd w=4u l=3.59u  $ 250 ohm

* estimated wire loads
cw1ap a1p vss 20f $ node between the two r, joins c1
cw1an a1n vss 20f $ same as cw1ap
cw1yp y1p vss 20f $ r to cg and the y pin
cw1yn y1n vss 20f $ same as cw1yp
cw1op o1p vss 30f $ longest route, o1 to c1, rf and section 2
cw1on o1n vss 30f $ same as cw1op
cw2ap a2p vss 20f $ as cw1ap
cw2an a2n vss 20f $ as cw1ap
cw2yp y2p vss 20f $ as cw1yp
cw2yn y2n vss 20f $ as cw1yp
cw2op o2p vss 30f $ o2 to c1, rf and riso
cw2on o2n vss 30f $ same as cw2op
cwoutp outp vss 30f $ output route to the adc pins
cwoutn outn vss 30f $ same as cwoutp
.ends kawlpf
