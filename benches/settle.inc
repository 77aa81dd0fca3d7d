* one start-up case: a transient bounded by its count of points, then the last moment that any
* common mode is more than 20 mV from vcm or either op-amp's supply current more than 5 % from
* its healthy value, counted from vdd reaching its final value (reach). included inside the
* .control block after the case has set case, reach, stop, step and limit and been reset; it
* sets t_case, tcase{case}, and settled to 0 when the run ends early or out of band
save vdd vcm xdut.x1p xdut.x1n xdut.z1p xdut.z1n xdut.o1p xdut.o1n xdut.x2p xdut.x2n
+ xdut.z2p xdut.z2n xdut.o2p xdut.o2n v.xdut.xa1.vsupply#branch v.xdut.xa2.vsupply#branch
* the step given is the largest; where the circuit moves, the tolerance makes it far smaller,
* so it sets the points only where nothing moves. a run cut short at its limit ends before its
* settling window, so it gives no figure
stop after $limit
tran $step $stop 0 $step
delete all
let final = length(time) - 1
let npoints = length(time)
echo "case $case: $&npoints time points"
let t_end = time[final]
let v_end = v(vdd)[final]
set complete = 1
if t_end lt $stop*0.999
  set complete = 0
  set settled = 0
  echo "case $case: ended at t = $&t_end s, vdd = $&v_end V, before its stop time (the limit of $limit points, or a failed step)"
end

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
