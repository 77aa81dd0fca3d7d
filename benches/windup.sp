kawlpf recovery from a wound-up cmfb integrator of op-amp 2, each integrator held at vss for 10 ns from the working point
.include netlist/fdcfoa.sp
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4
.include benches/solver.inc
vdd vdd 0 dc {vdd}

* one integrator at a time is shorted to vss from 0.1 ns to 10 ns, so the operating point is
* the working point and the release is at 11 ns
.param holdx=0 holdz=0 holdo=0
vgatex gatex 0 dc 0 pwl(0 0 0.1n {holdx} 10n {holdx} 11n 0)
vgatez gatez 0 dc 0 pwl(0 0 0.1n {holdz} 10n {holdz} 11n 0)
vgateo gateo 0 dc 0 pwl(0 0 0.1n {holdo} 10n {holdo} 11n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* nets inside the drawn core, the only names here that follow a block's inside; on the
* schematic (--schematic) they are xdut.xa2.xcore.xcmx.xcore.integrator and so on
sholdx xdut.xa2.xcore.xcmx_xcore_integrator 0 gatex 0 holdswitch
sholdz xdut.xa2.xcore.xcmz_xcore_integrator 0 gatez 0 holdswitch
sholdo xdut.xa2.xcore.xcmo_xcore_integrator 0 gateo 0 holdswitch
eintx intx 0 xdut.xa2.xcore.xcmx_xcore_integrator 0 1
eintz intz 0 xdut.xa2.xcore.xcmz_xcore_integrator 0 1
einto into 0 xdut.xa2.xcore.xcmo_xcore_integrator 0 1

.control
set num_threads=1

* A fallback operating point is the first 10 ns of a supply ramp from zero, which the guards
* refuse. Without the ramp ngspice integrates from the state that Newton left.
optran 1 1 1 1n 10n 10n

set alive = 1
set returned = 1
foreach case x z o
  alterparam holdx=0
  alterparam holdz=0
  alterparam holdo=0
  alterparam hold{$case}=1
  reset
  save vdd vcm vidd#branch xdut.x2p xdut.x2n xdut.z2p xdut.z2n xdut.o2p xdut.o2n
  + xdut.o1p xdut.o1n intx intz into

  * bounded by its count of points; a run cut short gives no figure
  stop after 30000
  tran 2n 3u 0 2n
  let final = length(time) - 1
  let t_end = time[final]

  * the working point at t = 0: vcm at mid-rail, every common mode near vcm, the filter drawing current
  let cmx = (v(xdut.x2p)+v(xdut.x2n))/2 - v(vcm)
  let cmz = (v(xdut.z2p)+v(xdut.z2n))/2 - v(vcm)
  let cmo = (v(xdut.o2p)+v(xdut.o2n))/2 - v(vcm)
  let cmo1 = (v(xdut.o1p)+v(xdut.o1n))/2 - v(vcm)
  let vcm_start = v(vcm)[0]
  let half = v(vdd)[0]/2
  let idd_start_ma = i(vidd)[0]*1e3
  let off_start = max(max(abs(cmx[0]), abs(cmz[0])), max(abs(cmo[0]), abs(cmo1[0])))*1e3
  let held = v(int{$case})
  let held_v = held[0]
  let window = time ge 5n and time le 10n
  let hold_v = vecmax(held*window)
  echo "case $case: vcm $&vcm_start V, op-amp common modes within $&off_start mV, filter $&idd_start_ma mA at t = 0"
  echo "case $case: integrator $&held_v V at t = 0, at most $&hold_v V while held"

  * each guard sets its flag only when its test evaluates true, so a missing value fails
  set ok = 0
  if t_end gt 2.999u
    if abs(vcm_start - half) lt 5m and off_start lt 20 and idd_start_ma gt 1
      if hold_v lt 0.05
        set ok = 1
      end
    end
  end
  if $ok = 0
    set alive = 0
    echo "case $case: the run stopped at t = $&t_end s, or did not start from the working point, or the integrator was not held"
  end

  * largest excursion of x, z and o, and the last moment out of 20 mV after the release
  let worst = max(max(abs(cmx), abs(cmz)), abs(cmo))
  let peak = vecmax(worst)*1e3
  let outside = worst gt 20m
  let late = time ge 11n
  let last_out = vecmax(outside*late*time) - 11n
  let t_return = (last_out gt 0)*last_out*1e6
  let int_end = held[final]
  echo "case $case: integrator $&int_end V at 3 us"
  if $ok = 1
    echo "cm_peak_{$case}_mv = $&peak"
    if outside[final] = 0
      echo "t_return_{$case}_us = $&t_return"
    else
      set returned = 0
      echo "case $case: still out of band at 3 us"
    end
  end
  set peak{$case} = "$&peak"
  set return{$case} = "$&t_return"
end

* the worst of the three cases: the peak once every case ran from the working point, the
* return time once every case also returned
if $alive = 1
  let peaks = vector(3)
  let peaks[0] = $peakx
  let peaks[1] = $peakz
  let peaks[2] = $peako
  let cm_peak_mv = vecmax(peaks)
  echo "cm_peak_mv = $&cm_peak_mv"
  if $returned = 1
    let returns = vector(3)
    let returns[0] = $returnx
    let returns[1] = $returnz
    let returns[2] = $returno
    let t_return_us = vecmax(returns)
    echo "t_return_us = $&t_return_us"
  end
end
.endc
.end
