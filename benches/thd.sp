kawlpf distortion at 1 vpp differential output, 1 mhz
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.param acsig=0.5
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

.include benches/state.inc
.control
set num_threads=1
save outp outn
save xdut.xa2.xcore.xfdb2_tail_ip xdut.xa2.xcore.xfdb2_tail_in
save xdut.xa2.xcore.xfdb2_tail_op xdut.xa2.xcore.xfdb2_tail_on

* scale the input for exactly 0.5 v differential output amplitude
ac lin 1 1meg 1meg
let gain = mag(v(outp)-v(outn))
let tone = 0.25/gain
alterparam acsig = 0
alterparam tone1 = $&tone
reset

tran 1n 4u 0 1n
let vout = v(outp)-v(outn)
fourier 1meg vout
let amplitude = fourier11[1][1]
let thd_dbc = 20*log10(thd11/100)
echo "out_amplitude_v = $&amplitude"
if $alive = 1
  echo "thd_dbc = $&thd_dbc"
end

* lowest source voltage of op-amp 2's output buffer pairs over the last cycle; a failed
* measure leaves its vector at -1 and the figure unprinted
let lowest = 1e3
let found = 0
foreach side ip in op on
  let tail_min = -1
  meas tran tail_min min v(xdut.xa2.xcore.xfdb2_tail_{$side}) from=3u to=4u
  if tail_min gt -0.5
    let found = found + 1
    if tail_min lt lowest
      let lowest = tail_min
    end
  end
end
if found eq 4
  let tail_min_v = lowest
  echo "tail_min_v = $&tail_min_v"
end
.endc
.end
