kawlpf supply rejection at 100 khz
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.param acsupply=1
vdd vdd 0 dc {vdd} ac {acsupply}
.option method=gear reltol=1e-4
.include benches/solver.inc

.include benches/newton_only.inc
.include benches/state.inc
.control
set num_threads=1
save outp outn
ac lin 1 100k 100k
let psrr = -db(v(outp)-v(outn))
set supplyplot = $curplot

* the same sample's own gain, from the input
alter @vdd[acmag] = 0
alter @vsig1[acmag] = 0.5
ac lin 1 100k 100k
let sample_gain_db = db(v(outp)-v(outn))
let psrr_db = {$supplyplot}.psrr
echo "sample_gain_db = $&sample_gain_db"

* a sample that is not working as a filter gives no figure
if $alive = 1
  if sample_gain_db ge 7.9
    if sample_gain_db le 8.5
      echo "psrr_db = $&psrr_db"
    end
  end
end
.endc
.end
