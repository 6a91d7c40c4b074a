Worst-of pick refused for another reason
* Must be counted as a failure: every sample is measured and the maximum is
* 0.7, so the case fails on its value, not on the missing sample it names.
* expect forward_max 0.8
* must_fail forward_max has 0 values, expected 1

vforward forward 0 pwl(0 0.3 1n 0.3 1.01n 0.7 2n 0.7 2.01n -0.4 3n -0.4 3.01n 0.1)

.control
tran 0.01n 4n
let forward_max = -10
set pick_sense = 1
set pick_worst = forward_max
foreach t 0.5n 1.5n 2.5n 3.5n
  meas tran pick find v(forward) at=$t
  .include ../../../benches/worst.ctl
end
print forward_max
.endc
.end
