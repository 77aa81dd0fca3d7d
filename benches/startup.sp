kawlpf start-up, worst of a 10 us ramp, a 1 ms ramp and a dead start
.include netlist/fdcfoa_core.sp
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4

* vdd reaches its final value at t = rise; a dead start has it there from t = 0
.param rise=10u dead=0
vdd vdd 0 pwl(0 {dead*vdd} {rise} {vdd})

* the op-amp as in fdcfoa.sp, with its supply current brought out
.subckt fdcfoa yp yn xp xn zp zn op on vcm vdd vss
vsupply vdd vddcore dc 0
xcore yp yn xp xn zp zn op on vcm vddcore vss cmx cmx cmz cmz cmo cmo fdcfoa_core
.ends fdcfoa

* dead start: the bias nets of both op-amps at zero current. uic is not used, because the
* kit's transistors ignore .ic at t = 0 under uic; the initial operating point holds them.
.param held={dead*vdd}
.ic v(xdut.xa1.xcore.nbias)=0 v(xdut.xa1.xcore.pbias)={held}
+ v(xdut.xa1.xcore.abn)=0 v(xdut.xa1.xcore.abp)={held}
+ v(xdut.xa1.xcore.xbias.degeneration)=0 v(xdut.xa1.xcore.xbias.startup_gate)=0
+ v(xdut.xa1.xcore.xbias.sink_gate)=0
.ic v(xdut.xa2.xcore.nbias)=0 v(xdut.xa2.xcore.pbias)={held}
+ v(xdut.xa2.xcore.abn)=0 v(xdut.xa2.xcore.abp)={held}
+ v(xdut.xa2.xcore.xbias.degeneration)=0 v(xdut.xa2.xcore.xbias.startup_gate)=0
+ v(xdut.xa2.xcore.xbias.sink_gate)=0

.control
set num_threads=1

* healthy operating point: the reference of each op-amp's supply current
op
let healthy1 = i(v.xdut.xa1.vsupply)
let healthy2 = i(v.xdut.xa2.vsupply)
let idd1_op_ma = healthy1*1e3
let idd2_op_ma = healthy2*1e3
echo "idd1_op_ma = $&idd1_op_ma"
echo "idd2_op_ma = $&idd2_op_ma"
set opplot = $curplot
set settled = 1
if healthy1 lt 0.3m
  set settled = 0
end
if healthy2 lt 0.3m
  set settled = 0
end

foreach case 1 2 3
  if $case = 1
    alterparam rise=10u
    alterparam dead=0
    set reach = 10e-6
    set stop = 40e-6
  end
  if $case = 2
    alterparam rise=1m
    alterparam dead=0
    set reach = 1e-3
    set stop = 1.03e-3
  end
  if $case = 3
    alterparam rise=1n
    alterparam dead=1
    set reach = 0
    set stop = 30e-6
  end
  reset
  save vdd vcm xdut.x1p xdut.x1n xdut.z1p xdut.z1n xdut.o1p xdut.o1n xdut.x2p xdut.x2n
  + xdut.z2p xdut.z2n xdut.o2p xdut.o2n v.xdut.xa1.vsupply#branch v.xdut.xa2.vsupply#branch
  tran 20n $stop 0 20n

  * out of band: a common mode more than 20 mV from vcm, or a supply current more than 5 %
  * from its healthy value
  let i1 = {$opplot}.healthy1
  let i2 = {$opplot}.healthy2
  let outside = abs((v(xdut.x1p)+v(xdut.x1n))/2 - v(vcm)) gt 0.02
  let outside = outside or abs((v(xdut.z1p)+v(xdut.z1n))/2 - v(vcm)) gt 0.02
  let outside = outside or abs((v(xdut.o1p)+v(xdut.o1n))/2 - v(vcm)) gt 0.02
  let outside = outside or abs((v(xdut.x2p)+v(xdut.x2n))/2 - v(vcm)) gt 0.02
  let outside = outside or abs((v(xdut.z2p)+v(xdut.z2n))/2 - v(vcm)) gt 0.02
  let outside = outside or abs((v(xdut.o2p)+v(xdut.o2n))/2 - v(vcm)) gt 0.02
  let outside = outside or abs(i(v.xdut.xa1.vsupply) - i1) gt 0.05*abs(i1)
  let outside = outside or abs(i(v.xdut.xa2.vsupply) - i2) gt 0.05*abs(i2)

  * the last moment out of band, counted from vdd reaching its final value
  let late = time ge $reach
  let last_out = vecmax(outside*late*time)
  let t_case = (last_out - $reach)*1e6
  if t_case lt 0
    let t_case = 0
  end
  let final = length(time) - 1
  if outside[final]
    set settled = 0
    echo "case $case: still out of band at the end of the run"
  end
  echo "t_case{$case}_us = $&t_case"
  set tcase{$case} = "$&t_case"
end

* no figure unless every case ended settled at its healthy operating point
let cases = vector(3)
let cases[0] = $tcase1
let cases[1] = $tcase2
let cases[2] = $tcase3
let t_start_us = vecmax(cases)
if $settled = 1
  echo "t_start_us = $&t_start_us"
end
.endc
.end
