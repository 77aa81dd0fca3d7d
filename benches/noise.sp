kawlpf input-referred noise
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.param acsig=1
vdd vdd 0 dc {vdd}
* a shunt of 1 gohm on every node: at ss and 125 c the extracted core finds its operating point
* only through the transient operating point, and without it that fails. noise does not run
* with klu, which the other testbenches use
.option method=gear reltol=1e-4 rshunt=1e9

.include benches/state.inc
.control
set num_threads=1
* vsig1 moves each side by one volt, so the differential input is twice vsig1
* the last argument keeps every device's own density for the breakdown by block
noise v(outp,outn) vsig1 lin 1 1meg 1meg 1
setplot noise1
let vn_nv = 2*inoise_spectrum*1e9
if $alive = 1
  echo "vn_nv = $&vn_nv"
end
set filetype=ascii
write noise_devices.raw all
.endc
.end
