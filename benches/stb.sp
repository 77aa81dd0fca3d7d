kawlpf loop stability, tian probes in every loop of both op-amps
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
vdd vdd 0 dc {vdd}
.option method=gear reltol=1e-4
.include benches/solver.inc

* the op-amp as in fdcfoa.sp, with a probe in each joined pin pair and in each x pin:
* a 0 v source from the driving side to the loaded side, and a current into the driving side
.subckt fdcfoa yp yn xp xn zp zn op on vcm vdd vss
vsupply vdd vddcore dc 0
xcore yp yn xpd xnd zp zn op on vcm vddcore vss cmxd cmxl cmzd cmzl cmod cmol fdcfoa_core
vpxp xpd xp dc 0 ac 0
ipxp 0 xpd dc 0 ac 0
vpxn xnd xn dc 0 ac 0
ipxn 0 xnd dc 0 ac 0
vpcmx cmxd cmxl dc 0 ac 0
ipcmx 0 cmxd dc 0 ac 0
vpcmz cmzd cmzl dc 0 ac 0
ipcmz 0 cmzd dc 0 ac 0
vpcmo cmod cmol dc 0 ac 0
ipcmo 0 cmod dc 0 ac 0
.ends fdcfoa
.nodeset v(xdut.xa1.cmxd)={guess_cmx} v(xdut.xa1.cmxl)={guess_cmx} v(xdut.xa2.cmxd)={guess_cmx}
+ v(xdut.xa2.cmxl)={guess_cmx} v(xdut.xa1.cmzd)={guess_cmz} v(xdut.xa1.cmzl)={guess_cmz}
+ v(xdut.xa2.cmzd)={guess_cmz} v(xdut.xa2.cmzl)={guess_cmz} v(xdut.xa1.cmod)={guess_cmo}
+ v(xdut.xa1.cmol)={guess_cmo} v(xdut.xa2.cmod)={guess_cmo} v(xdut.xa2.cmol)={guess_cmo}

.include benches/state.inc
.control
set num_threads=1

* loop gain is the return ratio of tian's method. phase margin is the angle between the loop
* gain and -1 at each unity crossing, interpolated between points, so it needs no phase
* unwrapping; the worst crossing counts, and a loop whose gain stays below unity prints 180.
foreach n 1 2

  * common-mode loops
  foreach loop cmx cmz cmo
    alter v.xdut.xa{$n}.vp{$loop} acmag = 1
    ac dec 25 10k 5g
    let vv = v(xdut.xa{$n}.{$loop}d)
    let iv = i(v.xdut.xa{$n}.vp{$loop})
    set vplot = $curplot
    alter v.xdut.xa{$n}.vp{$loop} acmag = 0
    alter i.xdut.xa{$n}.ip{$loop} acmag = 1
    ac dec 25 10k 5g
    let vi = v(xdut.xa{$n}.{$loop}d)
    let ii = i(v.xdut.xa{$n}.vp{$loop})
    alter i.xdut.xa{$n}.ip{$loop} acmag = 0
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
    if $alive = 1
      echo "pm_{$loop}{$n}_deg = $&pm"
    end
  end

  * differential loop through rf, and the in-phase loop, at the x pins
  foreach sign -1 1
    alter v.xdut.xa{$n}.vpxp acmag = 1
    alter v.xdut.xa{$n}.vpxn acmag = $sign
    ac dec 25 10k 5g
    let vv = (v(xdut.xa{$n}.xpd) + $sign*v(xdut.xa{$n}.xnd))/2
    let iv = (i(v.xdut.xa{$n}.vpxp) + $sign*i(v.xdut.xa{$n}.vpxn))/2
    set vplot = $curplot
    alter v.xdut.xa{$n}.vpxp acmag = 0
    alter v.xdut.xa{$n}.vpxn acmag = 0
    alter i.xdut.xa{$n}.ipxp acmag = 1
    alter i.xdut.xa{$n}.ipxn acmag = $sign
    ac dec 25 10k 5g
    let vi = (v(xdut.xa{$n}.xpd) + $sign*v(xdut.xa{$n}.xnd))/2
    let ii = (i(v.xdut.xa{$n}.vpxp) + $sign*i(v.xdut.xa{$n}.vpxn))/2
    alter i.xdut.xa{$n}.ipxp acmag = 0
    alter i.xdut.xa{$n}.ipxn acmag = 0
    let vv = {$vplot}.vv
    let iv = {$vplot}.iv
    let loopgain = -1/(1-1/(2*(iv*vi - vv*ii) + vv + ii))
    if $sign < 0
      let excess = mag(loopgain) - 1
      let margin = 180 - abs(180/pi*ph(loopgain))
      let last = length(excess) - 1
      let before = excess[0,last-1]
      let after = excess[1,last]
      let crossed = before*after le 0
      let share = before/(before - after + 1e-30)
      let found = margin[0,last-1] + share*(margin[1,last] - margin[0,last-1])
      let pm = vecmin(crossed*found + (1 - crossed)*180)
      if $alive = 1
        echo "pm_dm{$n}_deg = $&pm"
      end
    else
      let gdb = db(loopgain)
      meas ac peak max gdb
      if $alive = 1
        echo "inphase_x{$n}_db = $&peak"
      end
    end
  end
end
.endc
.end
