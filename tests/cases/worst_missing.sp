Worst-of pick with a missing value
* The second of four samples lies beyond the end of the run, so its meas
* fails. The worst must then be missing, not the worst of the other three.
* expect forward_max 0.7
* expect forward_min -0.4
* must_fail meas tran sample find v\(forward\) at=30n failed
* must_fail forward_max has 0 values, expected 1
* must_fail forward_min has 0 values, expected 1

vforward forward 0 pwl(0 0.3 1n 0.3 1.01n 0.7 2n 0.7 2.01n -0.4 3n -0.4 3.01n 0.1)

.control
tran 0.01n 4n
let forward_max = -10
let forward_min = 10
foreach t 0.5n 30n 2.5n 3.5n
  meas tran sample find v(forward) at=$t
  let pick = sample
  set pick_worst = forward_max
  set pick_sense = 1
  .include ../../benches/worst.ctl
  let pick = sample
  set pick_worst = forward_min
  set pick_sense = -1
  .include ../../benches/worst.ctl
  unlet sample
end
print forward_max
print forward_min
.endc
.end
