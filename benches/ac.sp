kawlpf differential response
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
ac dec 200 10k 1g
let gdb = db(v(outp)-v(outn))
meas ac g100k find gdb at=100k
meas ac gmax max gdb from=10k to=100meg
let gnorm = gdb - g100k
meas ac f3 when gnorm=-3 fall=1
let f3db_mhz = f3/1e6
let peaking_db = gmax - g100k
if $alive = 1
  echo "gain_db = $&g100k"
  echo "f3db_mhz = $&f3db_mhz"
  echo "peaking_db = $&peaking_db"
end

* response for plotting
let vout = v(outp)-v(outn)
set filetype=ascii
write response.raw vout
.endc
.end
