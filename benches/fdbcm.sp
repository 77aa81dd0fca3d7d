kawlpf buffer common-mode gain, input common mode to output common mode
.include benches/buffers.inc
.include benches/nodeset_buffer.inc
.option method=gear reltol=1e-4
.include benches/solver.inc
vdd vdd 0 dc {vdd}
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p
vddin vdd vddin dc 0
vddout vdd vddout dc 0

* each buffer loaded as in the filter, its inputs driven in common mode through the 100 ohm
* source, one buffer at a time
vcmin insig vcm dc 0 ac 0
rinp insig inip 100
rinn insig inin 100
xbufin inip inin inop inon vcm vddin 0 bufin_alone
vcmout outsig vcm dc 0 ac 0
routp outsig outip 100
routn outsig outin 100
xbufout outip outin outop outon vcm vddout 0 bufout_alone

* the loads' far ends sit on a copy of vcm, so a stuck buffer cannot pull the divider along
evcmload vcmload 0 vcm 0 1
xloadin inop inon vcmload 0 bufin_load
xloadout outop outon vcmload 0 bufout_load

.control
set num_threads=1
save vdd vcm inop inon outop outon vddin#branch vddout#branch

* state at the operating point
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let x_mv = ((v(inop)+v(inon))/2 - v(vcm))*1e3
let o_mv = ((v(outop)+v(outon))/2 - v(vcm))*1e3
let idd_in_ma = i(vddin)*1e3
let idd_out_ma = i(vddout)*1e3
echo "state: vcm $&vcm_v V, x $&x_mv mV and o $&o_mv mV from vcm, fdb_in $&idd_in_ma mA, fdb_out $&idd_out_ma mA"
set alive = 0
if abs(vcm_v - vdd_v/2) lt 5m
  if abs(x_mv) lt 20 and abs(o_mv) lt 20
    if idd_in_ma gt 0.2 and idd_out_ma gt 0.2
      set alive = 1
    end
  end
end
if $alive = 0
  echo "state: vcm, a common mode or a supply current is off its working point, so no figure"
end

alter vcmin acmag = 1
ac dec 20 1k 1g
let cmgain = db((v(inop)+v(inon))/2)
meas ac peakin max cmgain
set inpeak = "$&peakin"
alter vcmin acmag = 0
alter vcmout acmag = 1
ac dec 20 1k 1g
let cmgain = db((v(outop)+v(outon))/2)
meas ac peakout max cmgain
let both = vector(2)
let both[0] = $inpeak
let both[1] = peakout
let worst = vecmax(both)
if $alive = 1
  echo "cmgain_in_db = $inpeak"
  echo "cmgain_out_db = $&peakout"
  echo "cmgain_db = $&worst"
end
.endc
.end
