kawlpf differential output offset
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
save outp outn
tran 50n 3u
let vout = v(outp)-v(outn)
meas tran vos avg vout from=2u to=3u
let offset = vos*1e3
set tranplot = $curplot

* the same sample's own gain
alter @vsig1[acmag] = 0.5
ac lin 1 100k 100k
let sample_gain_db = db(v(outp)-v(outn))
let vos_mv = {$tranplot}.offset
echo "sample_gain_db = $&sample_gain_db"

* a sample that is not working as a filter gives no figure
if sample_gain_db ge 7.9
  if sample_gain_db le 8.5
    echo "vos_mv = $&vos_mv"
  end
end
.endc
.end
