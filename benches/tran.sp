kawlpf two-tone transient, 1 mhz passband and 10 mhz stopband
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

.include benches/state.inc
.control
set num_threads=1
* harmonic 10 of the 1 mhz fundamental is the 10 mhz tone
set nfreqs=11
* the state guard ran with the tones off, since its 200 ns check reads any move of the output
* as a point that is not a dc state; 0.2 vpp differential each tone from here
alterparam tone1=0.05
alterparam tone2=0.05
reset
save outp outn
tran 1n 3u 0 1n
let vout = v(outp)-v(outn)
fourier 1meg vout
let out1 = fourier11[1][1]
let out10 = fourier11[1][10]
let gain_db = 20*log10(out1/0.1)
let reject_db = 20*log10(out1/out10)
if $alive = 1
  echo "gain_db = $&gain_db"
  echo "reject_db = $&reject_db"
end
.endc
.end
