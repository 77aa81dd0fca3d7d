kawlpf common-mode hold, each buffer alone with its input common mode swept 0 to vdd and back
.include benches/buffers.inc
.include benches/nodeset_buffer.inc
.option method=gear reltol=1e-4
.include benches/solver.inc
vdd vdd 0 dc {vdd}

* probes on nets inside the blocks, the only names here that follow a block's inside
etail_in1 tail_in1 0 xbufin.xfdb1.tail_input 0 1
etail_in2 tail_in2 0 xbufin.xfdb1.tail_feedback 0 1
etail_out1 tail_out1 0 xbufout.xfdb2.tail_ip 0 1
etail_out2 tail_out2 0 xbufout.xfdb2.tail_op 0 1

* divider and loads as in the common-mode gain testbench, a supply source for each buffer
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p
vddin vdd vddin dc 0
vddout vdd vddout dc 0

* Each dc command starts from the guesses, which hold only near vcm: started at 0 V the first
* point failed Newton. So one sweep of a path source carries the input common mode from vcm
* down to 0, up to vdd and down to 0 again, every point continuing from the last.
vpathin pathin 0 dc 0
bcmin cmin 0 v = pwl(v(pathin), 0, {vdd/2}, {vdd/2}, 0, {1.5*vdd}, {vdd}, {2.5*vdd}, 0)
rinp cmin inip 100
rinn cmin inin 100
xbufin inip inin inop inon vcm vddin 0 bufin_alone
vpathout pathout 0 dc 0
bcmout cmout 0 v = pwl(v(pathout), 0, {vdd/2}, {vdd/2}, 0, {1.5*vdd}, {vdd}, {2.5*vdd}, 0)
routp cmout outip 100
routn cmout outin 100
xbufout outip outin outop outon vcm vddout 0 bufout_alone

* The far ends of the loads sit on an ideal copy of vcm, as o1 does in the filter. Tied to
* the divider itself, rf pulls vcm along with a stuck x and hides the error.
evcmload vcmload 0 vcm 0 1
xloadin inop inon vcmload 0 bufin_load
xloadout outop outon vcmload 0 bufout_load

.control
set num_threads=1

* A fallback operating point is the first 10 ns of a supply ramp from zero, so it shows vcm
* far from vdd/2 and the guards below refuse it. Without the ramp ngspice integrates from
* the state that Newton left, which can look alive.
optran 1 1 1 1n 10n 10n

save vdd vcm pathin pathout cmin cmout inop inon outop outon vddin#branch vddout#branch
+ tail_in1 tail_in2 tail_out1 tail_out2

* reference state, both inputs at vcm
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let idd_in_ma = i(vddin)*1e3
let idd_out_ma = i(vddout)*1e3
let x_ref_mv = ((v(inop)+v(inon))/2 - v(vcm))*1e3
let o_ref_mv = ((v(outop)+v(outon))/2 - v(vcm))*1e3
let tail_in_v = min(v(tail_in1), v(tail_in2))
let tail_out_v = min(v(tail_out1), v(tail_out2))
echo "vdd_v = $&vdd_v"
echo "vcm_v = $&vcm_v"
echo "idd_in_ma = $&idd_in_ma"
echo "idd_out_ma = $&idd_out_ma"
echo "x_ref_mv = $&x_ref_mv"
echo "o_ref_mv = $&o_ref_mv"
echo "tail_in_v = $&tail_in_v"
echo "tail_out_v = $&tail_out_v"
let half_v = vdd_v/2
let path_end = 2.5*vdd_v
set half = "$&half_v"
set pathend = "$&path_end"
set iin = "$&idd_in_ma"
set iout = "$&idd_out_ma"

* alive at the reference: vcm at mid-rail, both common modes near vcm, currents above a floor.
* Each guard sets its flag only when its test evaluates true, so a missing value fails.
set alive = 0
if abs(vcm_v - half_v) lt 5m
  if abs(x_ref_mv) lt 20 and abs(o_ref_mv) lt 20
    if idd_in_ma gt 0.2 and idd_out_ma gt 0.2
      set alive = 1
    end
  end
end
if $alive = 0
  echo "reference: vcm, a common mode or a supply current is off its working point"
end

* Where a buffer jumps between states Newton needs hundreds of iterations, and 10 mV steps
* left it to gmin stepping, which lands in an arbitrary state. Each sweep solves its first
* point afresh, where a singular matrix at the load's floating resistor nodes can defeat
* every stepping method; 1 TOhm from every node to ground, pA against the buffers' uA, lets
* gmin stepping finish it.
option itl2=2000 rshunt=1e12

* A point taken from the fallback has vcm far from vdd/2, and the sweep stops right there
* instead of paying gmin and source stepping again at every later point.
let vcm_low = 0.9*half_v
let vcm_high = 1.1*half_v
stop when v(vcm) < $&vcm_low
stop when v(vcm) > $&vcm_high

* one buffer at a time, the other held at vcm, in 1 mV steps. A sweep that fails leaves the
* next one without a starting point, so the output buffer goes first.
set done_out = 0
set done_in = 0
foreach case 1 2
  if $case = 1
    set buffer = out
    dc vpathout 0 $pathend 1m
    let path = v(pathout)
    let dist = abs((v(outop)+v(outon))/2 - v(vcm))*1e3
    let first_ma = i(vddout)[0]*1e3
    let reference_ma = $iout
    let tail = min(v(tail_out1), v(tail_out2))
  else
    set buffer = in
    dc vpathin 0 $pathend 1m
    let path = v(pathin)
    let dist = abs((v(inop)+v(inon))/2 - v(vcm))*1e3
    let first_ma = i(vddin)[0]*1e3
    let reference_ma = $iin
    let tail = min(v(tail_in1), v(tail_in2))
  end

  * every point a dc solution from the reference state onward, and the whole path run
  set complete = 0
  let points = length(path)
  let far = vecmax(abs(v(vcm) - $half))
  let path_last = path[points-1]
  if far lt 5m
    if abs(first_ma - reference_ma) lt 0.1*reference_ma
      if path_last gt $pathend - 1.5m
        set complete = 1
      end
    end
  end
  if $complete = 0
    echo "fdb_$buffer: the sweep stopped at $&path_last V of $pathend, or a point was not a dc solution"
  end

  * lead-in and last leg falling, middle leg rising; a point with vcm off mid-rail is left out
  let solved = abs(v(vcm) - $half) lt 5m
  let rising = path gt $half and path lt 3*$half
  let falling = 1 - rising
  let rise_mv = vecmax(dist*rising*solved)
  let fall_mv = vecmax(dist*falling*solved)
  let tail_low = vecmin(tail*solved + $half*(1 - solved))
  echo "fdb_$buffer: output common mode up to $&rise_mv mV from vcm rising and $&fall_mv mV falling, lowest tail $&tail_low V"
  let hold_mv = vecmax(dist)
  if $complete = 1
    set done_{$buffer} = 1
    set hold{$buffer} = "$&hold_mv"
  end
end

* no figure unless every point was a dc solution of a live buffer
if $alive = 1
  if $done_in = 1
    echo "cm_hold_in_mv = $holdin"
  end
  if $done_out = 1
    echo "cm_hold_out_mv = $holdout"
  end
  if $done_in = 1
    if $done_out = 1
      let both = vector(2)
      let both[0] = $holdin
      let both[1] = $holdout
      let cm_hold_mv = vecmax(both)
      echo "cm_hold_mv = $&cm_hold_mv"
    end
  end
end
.endc
.end
