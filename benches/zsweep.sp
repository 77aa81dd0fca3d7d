kawlpf common-mode hold of op-amp 2's output against a common-mode current into its z nodes
.include netlist/fdcfoa.sp
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4
.include benches/solver.inc
vdd vdd 0 dc {vdd}

* Op-amp 2, because its y sits on o1, which op-amp 1 keeps at vcm, and its o feeds nothing
* back at dc, so whatever moves is this op-amp's own response. In op-amp 1 a moving o1 would
* also move the input common mode of op-amp 2.
* Equal current into both z nodes, 1 uA per mV of zset, positive into the node, on the path
* 0, -150 uA, +150 uA, -150 uA, so the sweep starts from the working point. A current source
* with a current-controlled copy for the other node made Newton fail at tt.
vpath path 0 dc 0
bzset zset 0 v = pwl(v(path), 0, 0, 0.15, -0.15, 0.45, 0.15, 0.75, -0.15)
gzp 0 xdut.z2p zset 0 1m
gzn 0 xdut.z2n zset 0 1m

.control
set num_threads=1

* A fallback operating point is the first 10 ns of a supply ramp from zero, so it shows vcm
* far from vdd/2 and the guards below refuse it. Without the ramp ngspice integrates from
* the state that Newton left, which can look alive.
optran 1 1 1 1n 10n 10n

save vdd vcm path zset vidd#branch xdut.x1p xdut.x1n xdut.o1p xdut.o1n
+ xdut.x2p xdut.x2n xdut.z2p xdut.z2n xdut.o2p xdut.o2n

* reference state, no current into z
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let idd_filter_ma = i(vidd)*1e3
let x2_ref_mv = ((v(xdut.x2p)+v(xdut.x2n))/2 - v(vcm))*1e3
let z2_ref_mv = ((v(xdut.z2p)+v(xdut.z2n))/2 - v(vcm))*1e3
let o2_ref_mv = ((v(xdut.o2p)+v(xdut.o2n))/2 - v(vcm))*1e3
let o1_ref_mv = ((v(xdut.o1p)+v(xdut.o1n))/2 - v(vcm))*1e3
echo "vdd_v = $&vdd_v"
echo "vcm_v = $&vcm_v"
echo "idd_filter_ma = $&idd_filter_ma"
echo "x2_ref_mv = $&x2_ref_mv"
echo "z2_ref_mv = $&z2_ref_mv"
echo "o2_ref_mv = $&o2_ref_mv"
echo "o1_ref_mv = $&o1_ref_mv"
let half_v = vdd_v/2
set half = "$&half_v"
set ifilter = "$&idd_filter_ma"

* alive at the reference; each guard sets its flag only when its test evaluates true
set alive = 0
if abs(vcm_v - half_v) lt 5m
  if abs(x2_ref_mv) lt 20 and abs(z2_ref_mv) lt 20 and abs(o2_ref_mv) lt 20 and abs(o1_ref_mv) lt 20
    if idd_filter_ma gt 1
      set alive = 1
    end
  end
end
if $alive = 0
  echo "reference: vcm, a common mode or the supply current is off its working point"
end

* Newton needs hundreds of iterations where a loop runs out of range
option itl2=2000

* A point taken from the fallback has vcm far from vdd/2, and the sweep stops right there
* instead of paying gmin and source stepping again at every later point.
let vcm_low = 0.9*half_v
let vcm_high = 1.1*half_v
stop when v(vcm) < $&vcm_low
stop when v(vcm) > $&vcm_high

* the path in 0.5 uA steps; at 1 uA Newton failed where z leaves its loop's range at tt
dc vpath 0 0.75 0.5m

* every point a dc solution from the reference state onward, and the whole path run
set complete = 0
let points = length(v(path))
let far = vecmax(abs(v(vcm) - $half))
let first_ma = i(vidd)[0]*1e3
let path_last = v(path)[points-1]
if far lt 5m
  if abs(first_ma - $ifilter) lt 0.1*$ifilter
    if path_last gt 0.7495
      set complete = 1
    end
  end
end
if $complete = 0
  echo "the sweep stopped at $&path_last of 0.75, or a point was not a dc solution"
end

* the middle leg rises, the others fall; a point with vcm off mid-rail is left out
let dist = abs((v(xdut.o2p)+v(xdut.o2n))/2 - v(vcm))*1e3
let solved = abs(v(vcm) - $half) lt 5m
let rising = v(path) gt 0.15 and v(path) lt 0.45
let falling = 1 - rising
let rise_mv = vecmax(dist*rising*solved)
let fall_mv = vecmax(dist*falling*solved)
let z = (v(xdut.z2p)+v(xdut.z2n))/2
let z_low = vecmin(z*solved + $half*(1 - solved))
let z_high = vecmax(z*solved)
let x2_far = vecmax(abs((v(xdut.x2p)+v(xdut.x2n))/2 - v(vcm))*solved)*1e3
let o1_far = vecmax(abs((v(xdut.o1p)+v(xdut.o1n))/2 - v(vcm))*solved)*1e3
echo "o2 common mode up to $&rise_mv mV from vcm rising and $&fall_mv mV falling"
echo "x2 common mode up to $&x2_far mV from vcm, o1 up to $&o1_far mV, z2 from $&z_low V to $&z_high V"

* no figure unless every point was a dc solution of a live filter
let cm_hold_z_mv = vecmax(dist)
if $alive = 1
  if $complete = 1
    echo "cm_hold_z_mv = $&cm_hold_z_mv"
  end
end
.endc
.end
