* Guard step

* Walk the codes upward as the calibration does. START pulse k + 1 runs code
* k, and the paused transient is resumed to the k-th time of pulse_ends, by
* which that pulse's strobe has risen. The first code whose strobe, counted
* from the first START (the read's), comes at or after word_capture is the one
* that the calibration finds. The code in use is one above it, at most 7, and
* the walk stops once that code is timed, so higher codes are never simulated.
* Each code is timed only from edges after the previous pulse's end, and every
* choice is made by arithmetic on dropped and rebuilt vectors, so a missing
* strobe leaves the figures undefined rather than picking another code.
let half = 0.5 * vdd_level
meas tran start_read when v(start)=half rise=1
let first_code = 8
let first_delay = 0
let guard_step = 0
let pulse_from = 0
foreach code 0 1 2 3 4 5 6 7
  let edge = $code + 1
  let now = time[length(time) - 1]
  if now < $pulse_ends[$&edge]
    delete all
    stop when time > $pulse_ends[$&edge]
    resume
  end

  * this code's delay, from its own START edge
  meas tran start_edge when v(start)=half rise=1 td=$&pulse_from
  meas tran strobe_edge when v(strb)=half rise=1 td=$&pulse_from
  let delay{$code} = strobe_edge - start_edge
  unlet start_edge strobe_edge
  unlet pulse_from
  let pulse_from = $pulse_ends[$&edge]

  * passes at this code, and whether a lower code passed before
  let passes = (start_read + delay{$code}) ge word_capture
  let found = first_code lt 8
  let newly = passes * (1 - found)
  let code_previous = first_code
  let delay_previous = first_delay
  let step_previous = guard_step
  unlet first_code first_delay guard_step
  let first_code = newly * $code + (1 - newly) * code_previous
  let first_delay = newly * delay{$code} + (1 - newly) * delay_previous
  let guard_step = found * (delay{$code} - first_delay) + (1 - found) * step_previous
  unlet passes newly code_previous delay_previous step_previous
  if found > 0
    break
  end
end
let code_in_use = first_code + 1 - (first_code ge 7)
let guard_step_ns = guard_step * 1e9

* no passing code is a calibration error, with no guard step at all
if first_code > 7
  echo "guard_step: no code strobes after word 31"
  unlet guard_step_ns code_in_use first_code
end
