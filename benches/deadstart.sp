kawlpf dead start of the input buffer alone, vdd stepped from 0 in 10 ns
.include benches/buffers.inc
.include benches/nodeset_bufin.inc
.option method=gear reltol=1e-4
.include benches/solver.inc

* probes on nets inside the blocks, the only names here that follow a block's inside
ecascode cascode 0 xbufin.xfdb1.ncascode_filtered 0 1
etail tail 0 xbufin.xfdb1.tail_cascode 0 1

* The reference operating point is taken at the dc value; the transient then starts from an
* operating point with the dc value at 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p
vddin vdd vddin dc 0

* input at vcm through the 100 ohm source; the load's far end on an ideal copy of vcm, as o1
* sits in the filter, so a low x cannot drag vcm along
rinp vcm inip 100
rinn vcm inin 100
xbufin inip inin inop inon vcm vddin 0 bufin_alone
evcmload vcmload 0 vcm 0 1
xloadin inop inon vcmload 0 bufin_load

.control
set num_threads=1

* A fallback operating point is the first 10 ns of a supply ramp from zero, which the guards
* refuse. Without the ramp ngspice integrates from the state that Newton left.
optran 1 1 1 1n 10n 10n

* final state: the operating point at the full supply
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let x_ref_mv = ((v(inop)+v(inon))/2 - v(vcm))*1e3
let idd_in_ma = i(vddin)*1e3
let cascode_v = v(cascode)
let tail_v = v(tail)
echo "vdd_v = $&vdd_v"
echo "vcm_v = $&vcm_v"
echo "x_ref_mv = $&x_ref_mv"
echo "idd_in_ma = $&idd_in_ma"
echo "cascode_v = $&cascode_v"
echo "tail_v = $&tail_v"
set cascodefinal = "$&cascode_v"
set tailfinal = "$&tail_v"

* each guard sets its flag only when its test evaluates true, so a missing value fails
set alive = 0
if abs(vcm_v - vdd_v/2) lt 5m
  if abs(x_ref_mv) lt 20
    if idd_in_ma gt 0.2
      set alive = 1
    end
  end
end
if $alive = 0
  echo "reference: the buffer is not at its working point"
end

* dead start, bounded by its count of points; a run cut short gives no figure
alter vdd dc = 0
save vdd vcm inop inon cascode tail vddin#branch
stop after 20000
tran 2n 5u 0 2n
let final = length(time) - 1
let t_end = time[final]
let vdd_start_v = v(vdd)[0]
let idd_start_ua = i(vddin)[0]*1e6
echo "start: vdd $&vdd_start_v V and fdb_in supply $&idd_start_ua uA at t = 0"
set complete = 0
if t_end gt 4.999u
  if abs(idd_start_ua) lt 1
    set complete = 1
  end
end
if $complete = 0
  echo "the run stopped at t = $&t_end s, or did not start unpowered"
end

* the last moment out of each band, counted from vdd reaching its value at 10 ns
let late = time ge 10n
let x_out = abs((v(inop)+v(inon))/2 - v(vcm)) gt 20m
let cascode_out = abs(v(cascode) - $cascodefinal) gt 20m
let tail_out = abs(v(tail) - $tailfinal) gt 20m
let t_x = vecmax(x_out*late*time) - 10n
let t_cascode = vecmax(cascode_out*late*time) - 10n
let t_tail = vecmax(tail_out*late*time) - 10n
let t_x_us = (t_x gt 0)*t_x*1e6
let t_cascode_us = (t_cascode gt 0)*t_cascode*1e6
let t_tail_us = (t_tail gt 0)*t_tail*1e6
let idd_end_ma = i(vddin)[final]*1e3
let x_end_mv = ((v(inop)[final]+v(inon)[final])/2 - v(vcm)[final])*1e3
let cascode_end_v = v(cascode)[final]
let tail_end_v = v(tail)[final]
echo "idd_end_ma = $&idd_end_ma"
echo "x_end_mv = $&x_end_mv"
echo "cascode_end_v = $&cascode_end_v"
echo "tail_end_v = $&tail_end_v"

* No figure for a quantity still out of its band at the end of the run. x is compared with vcm
* itself; the two bias lines need the reference operating point.
set settled = 0
if $complete = 1
  set settled = 1
  if x_out[final] = 0
    echo "t_x_us = $&t_x_us"
  else
    set settled = 0
    echo "x common mode still out of band at 5 us"
  end
  if $alive = 1
    if cascode_out[final] = 0
      echo "t_cascode_us = $&t_cascode_us"
    else
      set settled = 0
      echo "cascode gate still out of band at 5 us"
    end
    if tail_out[final] = 0
      echo "t_tail_us = $&t_tail_us"
    else
      set settled = 0
      echo "tail cascode still out of band at 5 us"
    end
  else
    set settled = 0
  end
end
if $settled = 1
  let times = vector(3)
  let times[0] = t_x_us
  let times[1] = t_cascode_us
  let times[2] = t_tail_us
  let t_dead_us = vecmax(times)
  echo "t_dead_us = $&t_dead_us"
end
.endc
.end
