* healthy operating point at the final supply: the reference of each op-amp's supply current.
* included inside the .control block of the start-up and release testbenches
op
let healthy1 = i(v.xdut.xa1.vsupply)
let healthy2 = i(v.xdut.xa2.vsupply)
let vdd_final = v(vdd)
set vddfinal = "$&vdd_final"
let idd1_op_ma = healthy1*1e3
let idd2_op_ma = healthy2*1e3
echo "idd1_op_ma = $&idd1_op_ma"
echo "idd2_op_ma = $&idd2_op_ma"
set opplot = $curplot
set settled = 1
if healthy1 lt 0.3m
  set settled = 0
  echo "op-amp 1 draws under 0.3 mA at the operating point, so there is no healthy reference"
end
if healthy2 lt 0.3m
  set settled = 0
  echo "op-amp 2 draws under 0.3 mA at the operating point, so there is no healthy reference"
end
