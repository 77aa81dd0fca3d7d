kawlpf start-up, worst of a 10 us ramp, a 1 ms ramp, a dead start and a start with x and o low
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4
.include benches/solver.inc

* vdd rises from start to its final value at t = rise. The dc value follows start, so the
* healthy reference solves at the final supply and a ramp from 0 V starts unpowered.
.param rise=10u start={vdd}
vdd vdd 0 dc {start} pwl(0 {start} {rise} {vdd})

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


* dead start: vdd steps to its final value in 10 ns from the unpowered state, so every bias net
* starts at zero current. .ic on the bias nets was tried: the constrained operating point does
* not converge, and ngspice's transient operating point then drops the .ic.

.control
set num_threads=1

* healthy operating point at the final supply: the reference of each op-amp's supply current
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

* the shortest cases first; the first case that does not settle ends the run, since the row
* then has no figure
set tcase1 = 0
set tcase2 = 0
set tcase3 = 0
set tcase4 = 0
foreach case 3 4 1 2
  alterparam start=0
  alterparam hold=0
  if $case = 1
    alterparam rise=10u
    set reach = 10e-6
    set stop = 16e-6
    set step = 20n
    set limit = 2500
  end
  if $case = 2
    alterparam rise=1m
    set reach = 1e-3
    set stop = 1.006e-3
    set step = 0.5u
    set limit = 5000
  end
  if $case = 3
    alterparam rise=10n
    set reach = 10e-9
    set stop = 8e-6
    set step = 20n
    set limit = 2500
  end
  if $case = 4
    alterparam rise=10n
    alterparam start=$vddfinal
    alterparam hold=1
    set reach = 11e-9
    set stop = 8e-6
    set step = 20n
    set limit = 2500
  end
  reset

  * the 1 ms ramp stopped with a timestep too small near vdd = 1.3 V at a relative tolerance
  * of 1e-4, so it keeps 1e-5; the fast cases run at 1e-3, about 1.4 mV against the 20 mV band
  if $case = 2
    option reltol=1e-5
  else
    option reltol=1e-3
  end
  save vdd vcm xdut.x1p xdut.x1n xdut.z1p xdut.z1n xdut.o1p xdut.o1n xdut.x2p xdut.x2n
  + xdut.z2p xdut.z2n xdut.o2p xdut.o2n v.xdut.xa1.vsupply#branch v.xdut.xa2.vsupply#branch
  * the slow ramp is quasi-static, so its step is coarse; the band is then seen to 0.5 us.
  * each run is limited by its count of time points, and a run cut short at the limit ends
  * before its settling window, so it gives no figure.
  stop after $limit
  tran $step $stop 0 $step
  delete all
  let final = length(time) - 1
  let t_end = time[final]
  let v_end = v(vdd)[final]
  set complete = 1
  if t_end lt $stop*0.999
    set complete = 0
    set settled = 0
    echo "case $case: ended at t = $&t_end s, vdd = $&v_end V, before its stop time (the limit of $limit points, or a failed step)"
  end

  * case 4 counts only if x and o were held low with the bias running
  if $case = 4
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
  end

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
  if outside[final]
    set settled = 0
    echo "case $case: still out of band at the end of the run"
  end
  if $complete = 1
    echo "t_case{$case}_us = $&t_case"
  end
  set tcase{$case} = "$&t_case"
  if $settled = 0
    echo "case $case: not settled, so the remaining cases were not run"
    break
  end
end

* no figure unless every case ended settled at its healthy operating point
let cases = vector(4)
let cases[0] = $tcase1
let cases[1] = $tcase2
let cases[2] = $tcase3
let cases[3] = $tcase4
let t_start_us = vecmax(cases)
if $settled = 1
  echo "t_start_us = $&t_start_us"
end
.endc
.end
