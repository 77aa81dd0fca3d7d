* the op-amp as in netlist/fdcfoa.sp, with its supply current brought out
.subckt fdcfoa yp yn xp xn zp zn op on vcm vdd vss
vsupply vdd vddcore dc 0
xcore yp yn xp xn zp zn op on vcm vddcore vss cmx cmx cmz cmz cmo cmo fdcfoa_core
.ends fdcfoa
