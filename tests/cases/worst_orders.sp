Worst-of pick over unequal values in both orders
* forward holds 0.3, 0.7, -0.4 and 0.1 for 1 ns each, reverse the same
* values backwards, so neither the first nor the last value is the worst.
* expect forward_max 0.7
* expect reverse_max 0.7
* expect forward_min -0.4
* expect reverse_min -0.4

vforward forward 0 pwl(0 0.3 1n 0.3 1.01n 0.7 2n 0.7 2.01n -0.4 3n -0.4 3.01n 0.1)
vreverse reverse 0 pwl(0 0.1 1n 0.1 1.01n -0.4 2n -0.4 2.01n 0.7 3n 0.7 3.01n 0.3)

.control
tran 0.01n 4n
foreach source forward reverse
  let {$source}_max = -10
  let {$source}_min = 10
  foreach t 0.5n 1.5n 2.5n 3.5n
    meas tran sample find v($source) at=$t
    let pick = sample
    set pick_worst = {$source}_max
    set pick_sense = 1
    .include ../../benches/worst.ctl
    let pick = sample
    set pick_worst = {$source}_min
    set pick_sense = -1
    .include ../../benches/worst.ctl
    unlet sample
  end
end
print forward_max reverse_max forward_min reverse_min
.endc
.end
