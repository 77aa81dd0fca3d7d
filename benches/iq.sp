kawlpf quiescent supply current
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
* the filter's draw at the operating point, the vcm divider left out
let iq_ma = i(vidd)*1e3
if $alive = 1
  echo "iq_ma = $&iq_ma"
end
.endc
.end
