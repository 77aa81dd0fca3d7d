kawlpf buffer common-mode gain, input common mode to output common mode
.option method=gear reltol=1e-4
vdd vdd 0 dc {vdd}
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p

* the buffer as op-amp 2's output buffer: its own bias and output common-mode loop, the
* loads of section 2, input driven in common mode through the 100 ohm source
xbias vdd 0 nbias pbias abn abp bias
xfdb bufip bufin bufop bufon cmc gpp gnp gpn gnn vdd 0 nbias pbias abn abp fdb
xcmfb bufop bufon vcm cmc vdd 0 nbias pbias cmfb
vcommon bufs vcm dc 0 ac 1
rbufp bufs bufip 100
rbufn bufs bufin 100
xlrfp bufop bufxp 0 rppd w=4u l=18.25u
xlrfn bufon bufxn 0 rppd w=4u l=18.25u
xlrg bufxp bufxn 0 rppd w=4u l=35u
xlc1p bufop bufap cap_cmim w=51.6u l=51.6u
xlc1n bufon bufan cap_cmim w=51.6u l=51.6u
xlrap bufap vcm 0 rppd w=2u l=62.71u
xlran bufan vcm 0 rppd w=2u l=62.71u
xlisop bufop bufoutp 0 rppd w=4u l=3.59u
xlison bufon bufoutn 0 rppd w=4u l=3.59u
rladcp bufoutp bufadcp 50
cladcp bufadcp 0 3p
rladcn bufoutn bufadcn 50
cladcn bufadcn 0 3p
.include benches/nodeset_buffer.inc

.control
set num_threads=1
save bufop bufon bufip bufin
ac dec 20 1k 1g
let cmgain = db((v(bufop)+v(bufon))/(v(bufip)+v(bufin)))
meas ac cmpeak max cmgain

echo "cmgain_db = $&cmpeak"
.endc
.end
