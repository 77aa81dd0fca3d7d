kawlpf power-up from 0 V at the corner's supply, with the board's vcm divider and with a stiff vcm
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4
.include benches/solver.inc

* vdd rises from start to its final value at t = rise. The dc value follows start, so the
* healthy reference solves at the final supply and each case starts unpowered.
.param rise=2u start={vdd} stiff=0
vdd vdd 0 dc {start} pwl(0 {start} {rise} {vdd})

* stiff mid-rail reference rising with vdd, joined to vcm only in the stiff case
vstiff stiffref 0 dc {start/2} pwl(0 {start/2} {rise} {vdd/2})
rstiff stiffref vcm {1 + (1 - stiff)*1e12}

.control
set num_threads=1
.include benches/healthy.inc

* case 1: stiff vcm, vdd and vcm up in 0.5 us; case 2: the board's divider, vdd up in 2 us.
* each runs 6 us past its ramp and is judged over its last 2 us. a settling start takes 700 to
* 2100 points on the extracted core, a cycling one about 4000 a microsecond, so it reaches the
* point limit and gives no figure, and the second case is not run
set finished = 1
set ppworst = 0
set devworst = 0
foreach case 1 2
  alterparam start=0
  if $case = 1
    alterparam rise=0.5u
    alterparam stiff=1
    set stop = 6.5e-6
  else
    alterparam rise=2u
    alterparam stiff=0
    set stop = 8e-6
  end
  reset
  save vdd vcm xdut.x1p xdut.x1n xdut.z1p xdut.z1n xdut.o1p xdut.o1n xdut.x2p xdut.x2n
  + xdut.z2p xdut.z2n xdut.o2p xdut.o2n v.xdut.xa1.vsupply#branch v.xdut.xa2.vsupply#branch
  stop after 4000
  tran 20n $stop 0 20n
  delete all
  let cm_x1 = (v(xdut.x1p)+v(xdut.x1n))/2
  let cm_z1 = (v(xdut.z1p)+v(xdut.z1n))/2
  let cm_o1 = (v(xdut.o1p)+v(xdut.o1n))/2
  let cm_x2 = (v(xdut.x2p)+v(xdut.x2n))/2
  let cm_z2 = (v(xdut.z2p)+v(xdut.z2n))/2
  let cm_o2 = (v(xdut.o2p)+v(xdut.o2n))/2
  let idd1 = i(v.xdut.xa1.vsupply)
  let idd2 = i(v.xdut.xa2.vsupply)
  let h1 = {$opplot}.healthy1
  let h2 = {$opplot}.healthy2
.include benches/window.inc
end

* figures only when both cases ran to their stop time from a healthy reference
if $finished = 1
  if $settled = 1
    echo "cm_pp_mv = $ppworst"
    echo "idd_dev_pct = $devworst"
  end
end
.endc
.end
