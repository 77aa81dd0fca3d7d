kawlpf quiescent supply current
.include netlist/fdcfoa.sp
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

.control
set num_threads=1
save vidd#branch
tran 20n 4u
meas tran idd avg vidd#branch from=3u to=4u
let iq_ma = idd*1e3
echo "iq_ma = $&iq_ma"
.endc
.end
