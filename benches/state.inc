* the filter's state at its operating point; a deck prints its figures only where alive is 1
.control
set num_threads=1
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let x1_mv = ((v(xdut.x1p)+v(xdut.x1n))/2 - v(vcm))*1e3
let z1_mv = ((v(xdut.z1p)+v(xdut.z1n))/2 - v(vcm))*1e3
let o1_mv = ((v(xdut.o1p)+v(xdut.o1n))/2 - v(vcm))*1e3
let x2_mv = ((v(xdut.x2p)+v(xdut.x2n))/2 - v(vcm))*1e3
let z2_mv = ((v(xdut.z2p)+v(xdut.z2n))/2 - v(vcm))*1e3
let o2_mv = ((v(xdut.o2p)+v(xdut.o2n))/2 - v(vcm))*1e3
let idd1_ma = i(v.xdut.xa1.vsupply)*1e3
let idd2_ma = i(v.xdut.xa2.vsupply)*1e3
echo "state: vdd $&vdd_v V, vcm $&vcm_v V"
echo "state: common modes from vcm in mV, x1 $&x1_mv z1 $&z1_mv o1 $&o1_mv x2 $&x2_mv z2 $&z2_mv o2 $&o2_mv"
echo "state: op-amp supply currents $&idd1_ma mA and $&idd2_ma mA"
set stateplot = $curplot

* a dc point stays put: 200 ns from it, with no stimulus, no common mode, the output and no
* supply current may move. a point from the transient fallback moves at once
tran 1n 200n 0 1n
let drift = vector(7)
let drift[0] = vecmax(abs((v(xdut.x1p)+v(xdut.x1n))/2 - (v(xdut.x1p)[0]+v(xdut.x1n)[0])/2))
let drift[1] = vecmax(abs((v(xdut.z1p)+v(xdut.z1n))/2 - (v(xdut.z1p)[0]+v(xdut.z1n)[0])/2))
let drift[2] = vecmax(abs((v(xdut.o1p)+v(xdut.o1n))/2 - (v(xdut.o1p)[0]+v(xdut.o1n)[0])/2))
let drift[3] = vecmax(abs((v(xdut.x2p)+v(xdut.x2n))/2 - (v(xdut.x2p)[0]+v(xdut.x2n)[0])/2))
let drift[4] = vecmax(abs((v(xdut.z2p)+v(xdut.z2n))/2 - (v(xdut.z2p)[0]+v(xdut.z2n)[0])/2))
let drift[5] = vecmax(abs((v(xdut.o2p)+v(xdut.o2n))/2 - (v(xdut.o2p)[0]+v(xdut.o2n)[0])/2))
let drift[6] = vecmax(abs((v(outp)-v(outn)) - (v(outp)[0]-v(outn)[0])))
let drift_mv = vecmax(drift)*1e3
let idrift = vecmax(abs(i(v.xdut.xa1.vsupply) - i(v.xdut.xa1.vsupply)[0]))
let idrift = idrift + vecmax(abs(i(v.xdut.xa2.vsupply) - i(v.xdut.xa2.vsupply)[0]))
let idrift_ua = idrift*1e6
echo "state: 200 ns from the operating point, largest move $&drift_mv mV, supply currents $&idrift_ua uA"
set driftmv = "$&drift_mv"
set idriftua = "$&idrift_ua"
setplot $stateplot

* each test sets the flag only when it evaluates true, so a missing value counts as dead. live
* mismatch samples put a common mode up to about 21 mV from vcm, the states with a buffer cut
* off or z at a rail 50 mV to 1.6 V
set alive = 0
if abs(vcm_v - vdd_v/2) lt 10m and $driftmv lt 2 and $idriftua lt 20
  if abs(x1_mv) lt 40 and abs(z1_mv) lt 40 and abs(o1_mv) lt 40
    if abs(x2_mv) lt 40 and abs(z2_mv) lt 40 and abs(o2_mv) lt 40
      if idd1_ma gt 0.8 and idd1_ma lt 1.8 and idd2_ma gt 0.8 and idd2_ma lt 1.8
        set alive = 1
      end
    end
  end
end
if $alive = 0
  echo "state: not the working point, so no figure"
end
.endc
