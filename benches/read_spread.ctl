* Read spread

* Read B times every path against column-mates at 1 from read_from to
* read_end, and read A times word 31 alone from word_from, with the
* column-mates that the deck sets, as the calibration reads it. Each read's times count from its
* own rise of access (goa5t_ctrl's wordline enable), which also starts the
* strobe, so that the two reads compare as the strobe sees them. Every worst
* is folded through worst.ctl, and the running sums drop and rebuild their
* result the same way, so a missing time leaves the figures undefined instead
* of skipping a path. A fall after read_end counts as missing.
* The deck names the nodes access, wl{row}, xrow{row}.bl{path} and
* xrow{word_row}.xout{bit}.m (the capture inputs), and sets vdd_level,
* mismatch_on, read_from, read_end, word_from and the lists read_rows,
* read_paths, word_paths and word_bits.
let half = 0.5 * vdd_level
let read_end_time = $read_end
meas tran access_read when v(access)=half rise=1 td=$read_from
meas tran access_word when v(access)=half rise=1 td=$word_from
let slowest = 0
let word_late = 0
let word_slowest = 0
let word_capture = 0
let read_count = 0
let read_sum = 0
let read_squares = 0
set pick_sense = 1

* read B, every path timed from its own wordline
foreach row $read_rows
  meas tran wordline_on when v(wl{$row})=half rise=1 td=$read_from
  foreach path $read_paths
    meas tran bitline_off when v(xrow{$row}.bl{$path})=half fall=1 td=$read_from
    if bitline_off > read_end_time
      echo "read_spread: xrow{$row}.bl{$path} falls after read B"
      unlet bitline_off
    end
    let pick = bitline_off
    set pick_worst = slowest
    .include worst.ctl
    let read_ns = (bitline_off - wordline_on) * 1e9
    let sum_previous = read_sum
    let squares_previous = read_squares
    unlet read_sum read_squares
    let read_sum = sum_previous + read_ns
    let read_squares = squares_previous + read_ns * read_ns
    let read_count = read_count + 1
    unlet bitline_off read_ns sum_previous squares_previous
  end
  unlet wordline_on
end

* word 31 in read B, and in read A at its bitlines and capture inputs
foreach path $word_paths
  meas tran bitline_off when v(xrow{$word_row}.bl{$path})=half fall=1 td=$read_from
  let pick = bitline_off
  set pick_worst = word_late
  .include worst.ctl
  unlet bitline_off
  meas tran bitline_off when v(xrow{$word_row}.bl{$path})=half fall=1 td=$word_from
  let pick = bitline_off
  set pick_worst = word_slowest
  .include worst.ctl
  unlet bitline_off
end
foreach bit $word_bits
  meas tran capture_off when v(xrow{$word_row}.xout{$bit}.m)=half fall=1 td=$word_from
  let pick = capture_off
  set pick_worst = word_capture
  .include worst.ctl
  unlet capture_off
end

* spread, content shift, mean and sigma
let read_spread_ns = ((slowest - access_read) - (word_slowest - access_word)) * 1e9
let content_shift_ns = ((word_late - access_read) - (word_slowest - access_word)) * 1e9
let read_mean_ns = read_sum / read_count
let read_sigma_ns = sqrt(abs(read_squares - read_count * read_mean_ns * read_mean_ns) / (read_count - 1))

* Refuse a mismatch run whose paths all read alike, because then the kit drew
* one mismatch for every instance and the spread would pass unseen.
if mismatch_on > 0 & read_sigma_ns < 1e-4
  echo "read_spread: every path reads alike with mismatch on"
  unlet read_spread_ns read_sigma_ns
end
