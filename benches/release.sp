kawlpf release of x and o of both op-amps from 0 V with the bias running
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4
.include benches/solver.inc

vdd vdd 0 dc {vdd}

* case 4 holds x and o of both op-amps at 0 v until t = 10 ns, so the operating point has the
* bias, vcm and y settled with the feedback pairs of both buffers cut off. .ic on these nets
* did not hold: the constrained operating point failed and the transient one dropped it.
.param hold=0
vhold hold 0 dc {hold} pwl(0 {hold} 10n {hold} 11n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
shx1p xdut.x1p 0 hold 0 holdswitch
shx1n xdut.x1n 0 hold 0 holdswitch
sho1p xdut.o1p 0 hold 0 holdswitch
sho1n xdut.o1n 0 hold 0 holdswitch
shx2p xdut.x2p 0 hold 0 holdswitch
shx2n xdut.x2n 0 hold 0 holdswitch
sho2p xdut.o2p 0 hold 0 holdswitch
sho2n xdut.o2n 0 hold 0 holdswitch


.control
set num_threads=1
.include benches/healthy.inc

* x and o held at 0 v until 10 ns at the final supply, then released
set case = 4
alterparam hold=1
set reach = 11e-9
set stop = 6e-6
set step = 50n
set limit = 6000
reset
option reltol=1e-4
.include benches/settle.inc

* the case counts only if x and o were held low with the bias running
let held = abs(v(xdut.x1p)[0]) + abs(v(xdut.x1n)[0]) + abs(v(xdut.o1p)[0]) + abs(v(xdut.o1n)[0])
let held = held + abs(v(xdut.x2p)[0]) + abs(v(xdut.x2n)[0]) + abs(v(xdut.o2p)[0]) + abs(v(xdut.o2n)[0])
let biased = abs(i(v.xdut.xa1.vsupply)[0]) gt 0.1m and abs(i(v.xdut.xa2.vsupply)[0]) gt 0.1m
let x_start_v = v(xdut.x1p)[0]
let idd1_start_ma = i(v.xdut.xa1.vsupply)[0]*1e3
echo "case 4: x1p $&x_start_v V and op-amp 1 $&idd1_start_ma mA at t = 0"
if held gt 0.08
  set settled = 0
  echo "case 4: x and o were not held at 0 v"
end
if biased = 0
  set settled = 0
  echo "case 4: the bias was not running at t = 0"
end
let t_release_us = t_case
if $settled = 1
  echo "t_release_us = $&t_release_us"
end
.endc
.end
