kawlpf start-up, worst of a 10 us ramp, a 1 ms ramp and a dead start
.include benches/metered.inc
.include netlist/kawlpf.sp
.include benches/board.inc
.include benches/nodeset.inc
.include build/benches/junction_nodeset.inc
.include benches/nodeset_joined.inc
.option method=gear reltol=1e-4
.include benches/solver.inc

* vdd rises from start to its final value at t = rise. The dc value follows start, so the
* healthy reference solves at the final supply and a ramp from 0 V starts unpowered.
.param rise=10u start={vdd}
vdd vdd 0 dc {start} pwl(0 {start} {rise} {vdd})

* dead start: vdd steps to its final value in 10 ns from the unpowered state, so every bias net
* starts at zero current. .ic on the bias nets was tried: the constrained operating point does
* not converge, and ngspice's transient operating point then drops the .ic.

.control
set num_threads=1
.include benches/healthy.inc

* the shortest cases first; the first case that does not settle ends the run, since the row
* then has no figure. the start with x and o held low is the release testbench's
set tcase1 = 0
set tcase2 = 0
set tcase3 = 0
foreach case 3 1 2
  alterparam start=0
  if $case = 1
    alterparam rise=10u
    set reach = 10e-6
    set stop = 14e-6
    set step = 50n
    set limit = 6000
  end
  if $case = 2
    alterparam rise=1m
    set reach = 1e-3
    set stop = 1.01e-3
    set step = 2u
    set limit = 5000
  end
  if $case = 3
    alterparam rise=10n
    set reach = 10e-9
    set stop = 6e-6
    set step = 50n
    set limit = 6000
  end
  reset

  * both ramps stop with a timestep too small at a relative tolerance of 1e-4 as the supply
  * threshold trips (the 10 us ramp at tt at 9.53 us, the 1 ms ramp near vdd 0.9 V or at the
  * trip), so they keep 1e-5; the 1 ms ramp's 3000 points sit there. the dead start stopped
  * with a timestep too small at 0.98 us at 1e-3, where x leaves 0.45 V with z at the lower
  * rail, and runs through at 1e-4. the dead start and the 10 us ramp end 3 us or more after
  * the slowest of them settled at any corner (2.9 us)
  if $case = 3
    option reltol=1e-4
  else
    option reltol=1e-5
  end
.include benches/settle.inc
  if $settled = 0
    echo "case $case: not settled, so the remaining cases were not run"
    break
  end
end

* no figure unless every case ended settled at its healthy operating point
let cases = vector(3)
let cases[0] = $tcase1
let cases[1] = $tcase2
let cases[2] = $tcase3
let t_start_us = vecmax(cases)
if $settled = 1
  echo "t_start_us = $&t_start_us"
end
.endc
.end
