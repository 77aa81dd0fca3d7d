kawlpf core stability, tian probes in the three common-mode loops of one fdcfoa_core wired as op-amp 2
.include netlist/fdcfoa_core.sp
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

* mid-rail reference, as on the board
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p

* section 2 of kawlpf, fed from a quiet section 1 held at vcm
vo1p o1p vcm dc 0
vo1n o1n vcm dc 0
xr2ap o1p a2p 0 rppd w=2u l=29.94u
xr2an o1n a2n 0 rppd w=2u l=29.94u
xr2bp a2p y2p 0 rppd w=2u l=29.94u
xr2bn a2n y2n 0 rppd w=2u l=29.94u
xc2p a2p o2p cap_cmim w=70.66u l=70.66u
xc2n a2n o2n cap_cmim w=70.66u l=70.66u
xcg2p y2p 0 cap_cmim w=70.66u l=70.66u
xcg2n y2n 0 cap_cmim w=70.66u l=70.66u
xrf2p o2p x2p 0 rppd w=4u l=22.81u
xrf2n o2n x2n 0 rppd w=4u l=22.81u
xrg2 x2p x2n 0 rppd w=4u l=49.1u
xrisop o2p outp 0 rppd w=4u l=3.59u
xrison o2n outn 0 rppd w=4u l=3.59u
cw2ap a2p 0 20f
cw2an a2n 0 20f
cw2yp y2p 0 20f
cw2yn y2n 0 20f
cw2op o2p 0 30f
cw2on o2n 0 30f
cwoutp outp 0 30f
cwoutn outn 0 30f

* adc sampling input
radcp outp adcp 50
cadcp adcp 0 3p
radcn outn adcn 50
cadcn adcn 0 3p

* the core, with a probe in each joined pin pair: a 0 v source from the driving side
* to the loaded side, and a current into the driving side
* the core sits one level down, as in the filter, so that its guesses carry the extracted names
.subckt stage y2p y2n x2p x2n z2p z2n o2p o2n vcm vdd cmxd cmxl cmzd cmzl cmod cmol
xcore y2p y2n x2p x2n z2p z2n o2p o2n vcm vdd 0 cmxd cmxl cmzd cmzl cmod cmol fdcfoa_core
.ends stage
xstage y2p y2n x2p x2n z2p z2n o2p o2n vcm vdd cmxd cmxl cmzd cmzl cmod cmol stage
vpcmx cmxd cmxl dc 0 ac 0
ipcmx 0 cmxd dc 0 ac 0
vpcmz cmzd cmzl dc 0 ac 0
ipcmz 0 cmzd dc 0 ac 0
vpcmo cmod cmol dc 0 ac 0
ipcmo 0 cmod dc 0 ac 0

* guesses on the core's nets from those of the filter (written by make layout), and on the bench's
.include build/benches/corestb_nodeset.inc
.nodeset v(a2p)={vdd/2} v(a2n)={vdd/2} v(y2p)={vdd/2} v(y2n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}
+ v(z2p)={vdd/2} v(z2n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
+ v(cmxd)={guess_cmx} v(cmxl)={guess_cmx} v(cmzd)={guess_cmz} v(cmzl)={guess_cmz}
+ v(cmod)={guess_cmo} v(cmol)={guess_cmo}

.control
set num_threads=1

* the loops mean nothing unless x, z and o sit at vcm
op
let xerror = abs((v(x2p) + v(x2n))/2 - v(vcm))
let zerror = abs((v(z2p) + v(z2n))/2 - v(vcm))
let oerror = abs((v(o2p) + v(o2n))/2 - v(vcm))
let error = xerror
if zerror gt error
  let error = zerror
end
if oerror gt error
  let error = oerror
end
let cm_error_mv = 1000*error
echo "cm_error_mv = $&cm_error_mv"
if error gt 0.05
  echo "the core is not in its working state, so no margin is printed"
  quit
end

* phase margin is the angle between the return ratio and -1 at each unity crossing, with the
* magnitude and margin interpolated between points; the worst crossing counts, and a loop
* that never reaches unity gives 180
set worst = 180
foreach loop cmx cmz cmo
  alter vp{$loop} acmag = 1
  ac dec 40 1k 10g
  let vv = v({$loop}d)
  let iv = i(vp{$loop})
  set vplot = $curplot
  alter vp{$loop} acmag = 0
  alter ip{$loop} acmag = 1
  ac dec 40 1k 10g
  let vi = v({$loop}d)
  let ii = i(vp{$loop})
  alter ip{$loop} acmag = 0
  let vv = {$vplot}.vv
  let iv = {$vplot}.iv
  let loopgain = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
  let excess = mag(loopgain) - 1
  let margin = 180 - abs(180/pi*ph(loopgain))
  let last = length(excess) - 1
  let before = excess[0,last-1]
  let after = excess[1,last]
  let crossed = before*after le 0
  let share = before/(before - after + 1e-30)
  let found = margin[0,last-1] + share*(margin[1,last] - margin[0,last-1])
  let pm = vecmin(crossed*found + (1 - crossed)*180)
  echo "pm_{$loop}_deg = $&pm"
  if pm lt $worst
    set worst = "$&pm"
  end
end
echo "pm_cm_deg = $worst"
.endc
.end
