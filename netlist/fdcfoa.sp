.subckt fdcfoa yp yn xp xn zp zn op on vcm vdd vss
xcore yp yn xp xn zp zn op on vcm vdd vss cmx cmx cmz cmz cmo cmo fdcfoa_core
.ends fdcfoa
