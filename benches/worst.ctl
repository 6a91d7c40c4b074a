* Worst-of pick

* Fold the vector pick into the vector that pick_worst names, keeping the
* larger with pick_sense = 1 and the smaller with pick_sense = -1. Both the
* result and pick are dropped before the result is written again, so a pick
* that is missing (a failed meas leaves its old value, so callers unlet it)
* leaves the result undefined for every later fold and print.
let pick_previous = $pick_worst
unlet $pick_worst
let $pick_worst = 0.5 * (pick + pick_previous + $pick_sense * abs(pick - pick_previous))
unlet pick pick_previous
