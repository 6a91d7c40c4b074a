Worst-of pick that never runs
* Must be counted as a failure: its control script is missing, so the failed
* meas that it names never happens.
* expect forward_max 0.7
* must_fail meas tran sample find v\(forward\) at=30n failed
* must_fail forward_max has 0 values, expected 1

vforward forward 0 pwl(0 0.3 1n 0.3 1.01n 0.7 2n 0.7 2.01n -0.4 3n -0.4 3.01n 0.1)

.control
tran 0.01n 4n
let forward_max = -10
set pick_sense = 1
set pick_worst = forward_max
foreach t 0.5n 1.5n 2.5n 3.5n
  meas tran pick find v(forward) at=$t
  .include ../../../benches/absent.ctl
end
print forward_max
.endc
.end
