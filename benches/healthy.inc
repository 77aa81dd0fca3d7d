* healthy operating point at the final supply: the reference of each op-amp's supply current.
* included inside the .control block of the start-up, release and power-up testbenches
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

* the flag is set only where both tests evaluate true, so a failed operating point counts as
* no reference
set settled = 0
if healthy1 ge 0.3m
  if healthy2 ge 0.3m
    set settled = 1
  end
end
if $settled = 0
  echo "an op-amp draws under 0.3 mA at the operating point, or it did not solve, so there is no healthy reference"
end
