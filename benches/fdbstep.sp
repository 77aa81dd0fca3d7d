kawlpf buffer step response, alone and inside both op-amps
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.include benches/nodeset_buffer.inc
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

* Newton alone, from the guesses, took more than its default 100 iterations at tt once
* fdb_out's cascode line followed vdd/2
.option itl1=500

* the op-amp as in fdcfoa.sp, with z held at vcm by the testbench, so the current feedback
* loop is open and each buffer's own loop is seen with its real loads and the z replicas;
* a source in series with each y pin and each z hold steps one buffer at a time
.subckt fdcfoa yp yn xp xn zp zn op on vcm vdd vss
vsupply vdd vddcore dc 0
xcore ypc ync xp xn zp zn op on vcm vddcore vss cmx cmx cmz cmz cmo cmo fdcfoa_core
vstepyp ypc yp dc 0 pulse(0 0 20n 1n 1n 150n 2u)
vstepyn ync yn dc 0 pulse(0 0 20n 1n 1n 150n 2u)
ezhold zhold vss vcm vss 1
vholdzp zp zhold dc 0 pulse(0 0 20n 1n 1n 150n 2u)
vholdzn zn zhold dc 0 pulse(0 0 20n 1n 1n 150n 2u)
.ends fdcfoa

* with z held the z loops have no dc feedback, so each one's integrator is held at its working
* level; left free it wound to a rail and the slow corners found no operating point
vzint1 xdut.xa1.xcore.xcmz_xcore_integrator 0 dc {guess_zint}
vzint2 xdut.xa2.xcore.xcmz_xcore_integrator 0 dc {guess_zint}

* each buffer alone as a unity buffer, loaded as in the filter
.include benches/buffers.inc
vbufp bufsp vcm dc 0 pulse(0 5m 20n 1n 1n 150n 2u)
vbufn bufsn vcm dc 0 pulse(0 -5m 20n 1n 1n 150n 2u)
rbufp bufsp bufip 100
rbufn bufsn bufin 100
xbufout bufip bufin bufop bufon vcm vdd 0 bufout_alone
xloadout bufop bufon vcmload 0 bufout_load
vinp insp vcm dc 0 pulse(0 0 20n 1n 1n 150n 2u)
vinn insn vcm dc 0 pulse(0 0 20n 1n 1n 150n 2u)
rinp insp inip 100
rinn insn inin 100
xbufin inip inin inop inon vcm vdd 0 bufin_alone
xloadin inop inon vcmload 0 bufin_load

* the loads' far ends sit on a copy of vcm, so a stuck buffer cannot pull the divider along
evcmload vcmload 0 vcm 0 1

.include benches/newton_only.inc
.include benches/state.inc
.control
set num_threads=1

* the buffers alone at the same operating point
let bufout_mv = ((v(bufop)+v(bufon))/2 - v(vcm))*1e3
let bufin_mv = ((v(inop)+v(inon))/2 - v(vcm))*1e3
echo "state: buffers alone from vcm in mV, fdb_out $&bufout_mv fdb_in $&bufin_mv"
if abs(bufout_mv) gt 20 or abs(bufin_mv) gt 20
  set alive = 0
  echo "state: a buffer alone is off its working point, so no figure"
end
let worst = 0

* case 1 is the output buffer alone, case 6 the input buffer alone; cases 2 to 5 step y or z
* of op-amp 1 or 2 inside the filter
foreach case 1 2 3 4 5 6
  if $case = 1
    set node = bufop
    set nodeb = bufon
  end
  if $case = 2
    alter @v.xdut.xa1.vstepyp[pulse] = [ 0 5m 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa1.vstepyn[pulse] = [ 0 -5m 20n 1n 1n 150n 2u ]
    set node = xdut.x1p
    set nodeb = xdut.x1n
  end
  if $case = 3
    alter @v.xdut.xa1.vstepyp[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa1.vstepyn[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa1.vholdzp[pulse] = [ 0 5m 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa1.vholdzn[pulse] = [ 0 -5m 20n 1n 1n 150n 2u ]
    set node = xdut.o1p
    set nodeb = xdut.o1n
  end
  if $case = 4
    alter @v.xdut.xa1.vholdzp[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa1.vholdzn[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa2.vstepyp[pulse] = [ 0 5m 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa2.vstepyn[pulse] = [ 0 -5m 20n 1n 1n 150n 2u ]
    set node = xdut.x2p
    set nodeb = xdut.x2n
  end
  if $case = 5
    alter @v.xdut.xa2.vstepyp[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa2.vstepyn[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa2.vholdzp[pulse] = [ 0 5m 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa2.vholdzn[pulse] = [ 0 -5m 20n 1n 1n 150n 2u ]
    set node = xdut.o2p
    set nodeb = xdut.o2n
  end
  if $case = 6
    alter @v.xdut.xa2.vholdzp[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @v.xdut.xa2.vholdzn[pulse] = [ 0 0 20n 1n 1n 150n 2u ]
    alter @vinp[pulse] = [ 0 5m 20n 1n 1n 150n 2u ]
    alter @vinn[pulse] = [ 0 -5m 20n 1n 1n 150n 2u ]
    set node = inop
    set nodeb = inon
  end
  save $node $nodeb
  tran 0.25n 330n 0 0.25n
  let out = v($node) - v($nodeb)

  * rising step at 20 ns, falling step at 171 ns
  meas tran before avg out from=5n to=19n
  meas tran high avg out from=120n to=170n
  meas tran low avg out from=280n to=328n
  meas tran peak max out from=20n to=120n
  meas tran trough min out from=171n to=280n
  let rise = (peak - high)/(high - before)*100
  let fall = (low - trough)/(high - low)*100
  let step_mv = (high - before)*1e3
  echo "step{$case}_mv = $&step_mv"
  echo "overshoot{$case}_rise_pct = $&rise"
  echo "overshoot{$case}_fall_pct = $&fall"
  set rise{$case} = "$&rise"
  set fall{$case} = "$&fall"
  set step{$case} = "$&step_mv"
end

* worst of both edges of every case; a case whose step is not near 10 mV gives no figure
let overshoot = vector(12)
let overshoot[0] = $rise1
let overshoot[1] = $fall1
let overshoot[2] = $rise2
let overshoot[3] = $fall2
let overshoot[4] = $rise3
let overshoot[5] = $fall3
let overshoot[6] = $rise4
let overshoot[7] = $fall4
let overshoot[8] = $rise5
let overshoot[9] = $fall5
let overshoot[10] = $rise6
let overshoot[11] = $fall6
let steps = vector(6)
let steps[0] = $step1
let steps[1] = $step2
let steps[2] = $step3
let steps[3] = $step4
let steps[4] = $step5
let steps[5] = $step6
let overshoot_pct = vecmax(overshoot)
if $alive = 1
  if vecmin(steps) ge 8
    if vecmax(steps) le 12
      echo "overshoot_pct = $&overshoot_pct"
    end
  end
end
.endc
.end
