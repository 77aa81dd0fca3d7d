kawlpf poly resistor noise against 4kTR
.option method=gear reltol=1e-4

* one sallen-key resistor, its short-circuit noise current read through a 1 ohm transresistance
vin a 0 dc 0.1 ac 1
xr a b 0 rppd w=2u l=38.4u
vsense b 0 dc 0
hsense sense 0 vsense 1
btemp celsius 0 v=temper

.control
set num_threads=1
op
let r_ohm = 0.1/i(vsense)
let kelvin = v(celsius) + 273.15
echo "r_ohm = $&r_ohm"
noise v(sense) vin lin 1 1meg 1meg
setplot noise1
let thermal = sqrt(4*1.380649e-23*op1.kelvin*op1.r_ohm)
let rppd_noise_ratio = inoise_spectrum/thermal
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
