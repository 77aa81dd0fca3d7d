kawlpf at a fixed supply, sustained oscillation after power-up
.include netlist/fdcfoa_core.sp
.include netlist/fdcfoa.sp
.include netlist/kawlpf.sp
.include benches/board.inc
.option method=gear reltol=1e-4

* vdd rises in 2 us and then holds; the last 4 us are read
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})

.control
set num_threads=1
save vdd vidd#branch xdut.x1p xdut.x1n xdut.z1p xdut.z1n xdut.o1p xdut.o1n xdut.x2p xdut.x2n
+ xdut.z2p xdut.z2n xdut.o2p xdut.o2n
* an oscillating filter needs many more points than a quiet one, so the run is limited by
* its count of points; a run cut short gives no figure
stop after 60000
tran 2n 15u 0 2n
let final = length(time) - 1
if time[final] lt 14.99u
  echo "stopped at the point limit, at t = $&time[final] s"
else
  let worst = 0
  foreach signal 1 2 3 4 5 6 7 8
    if $signal = 1
      set name = cmx1
      let wave = (v(xdut.x1p)+v(xdut.x1n))/2
    end
    if $signal = 2
      set name = cmz1
      let wave = (v(xdut.z1p)+v(xdut.z1n))/2
    end
    if $signal = 3
      set name = cmo1
      let wave = (v(xdut.o1p)+v(xdut.o1n))/2
    end
    if $signal = 4
      set name = cmx2
      let wave = (v(xdut.x2p)+v(xdut.x2n))/2
    end
    if $signal = 5
      set name = cmz2
      let wave = (v(xdut.z2p)+v(xdut.z2n))/2
    end
    if $signal = 6
      set name = cmo2
      let wave = (v(xdut.o2p)+v(xdut.o2n))/2
    end
    if $signal = 7
      set name = dmo1
      let wave = v(xdut.o1p)-v(xdut.o1n)
    end
    if $signal = 8
      set name = dmo2
      let wave = v(xdut.o2p)-v(xdut.o2n)
    end
    meas tran swing pp wave from=11u to=15u
    let swing = swing*1e3
    echo "pp_{$name}_mv = $&swing"
    if swing gt worst
      let worst = swing
    end
  end
  meas tran idd avg vidd#branch from=11u to=15u
  let idd_ma = idd*1e3
  echo "idd_ma = $&idd_ma"
  echo "osc_pp_mv = $&worst"
end
.endc
.end
