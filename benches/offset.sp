kawlpf differential output offset
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

.include benches/newton_only.inc
.include benches/state.inc
.control
* the operating point's differential output, then the sample's own gain
let vos_mv = (v(outp)-v(outn))*1e3
set vos = "$&vos_mv"
alter @vsig1[acmag] = 0.5
ac lin 1 100k 100k
let sample_gain_db = db(v(outp)-v(outn))
echo "sample_gain_db = $&sample_gain_db"

if $alive = 1
  if sample_gain_db ge 7.9
    if sample_gain_db le 8.5
      echo "vos_mv = $vos"
    end
  end
end
.endc
.end
