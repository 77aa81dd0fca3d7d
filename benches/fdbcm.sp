kawlpf buffer common-mode gain, input common mode to output common mode
.include benches/buffers.inc
.include benches/nodeset_buffer.inc
* klu, the solver of the other testbenches
.option method=gear reltol=1e-4 klu
vdd vdd 0 dc {vdd}
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p

* each buffer loaded as in the filter, its inputs driven in common mode through the 100 ohm
* source, one buffer at a time
vcmin insig vcm dc 0 ac 0
rinp insig inip 100
rinn insig inin 100
xbufin inip inin inop inon vcm vdd 0 bufin_alone
xloadin inop inon vcm 0 bufin_load
vcmout outsig vcm dc 0 ac 0
routp outsig outip 100
routn outsig outin 100
xbufout outip outin outop outon vcm vdd 0 bufout_alone
xloadout outop outon vcm 0 bufout_load

.control
set num_threads=1
save inop inon outop outon
alter vcmin acmag = 1
ac dec 20 1k 1g
let cmgain = db((v(inop)+v(inon))/2)
meas ac peakin max cmgain
echo "cmgain_in_db = $&peakin"
set inpeak = "$&peakin"
alter vcmin acmag = 0
alter vcmout acmag = 1
ac dec 20 1k 1g
let cmgain = db((v(outop)+v(outon))/2)
meas ac peakout max cmgain
echo "cmgain_out_db = $&peakout"
let both = vector(2)
let both[0] = $inpeak
let both[1] = peakout
let worst = vecmax(both)
echo "cmgain_db = $&worst"
.endc
.end
