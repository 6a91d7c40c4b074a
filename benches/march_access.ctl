* March access measurement

* Find the clock edges of the reads of word 1 (every Q rises) and word 3 (every Q falls)
meas tran mark_rise when v(mark1)=half rise=1
let start = mark_rise - 5e-9
meas tran edge_rise when v(clk)=half rise=1 td=$&start
meas tran mark_fall when v(mark2)=half rise=1
let start = mark_fall - 5e-9
meas tran edge_fall when v(clk)=half rise=1 td=$&start

* Print the access time of each bit and edge. Each result is dropped after
* its echo because a failed meas keeps its old value, and the next bit would
* print it again.
foreach bit 7 6 5 4 3 2 1 0
  meas tran q_rise when v(q$bit)=half rise=1 td=$&edge_rise
  let t_access_ns = (q_rise - edge_rise)*1e9
  echo "t_access_ns = $&t_access_ns"
  unlet q_rise t_access_ns
  meas tran q_fall when v(q$bit)=half fall=1 td=$&edge_fall
  let t_access_ns = (q_fall - edge_fall)*1e9
  echo "t_access_ns = $&t_access_ns"
  unlet q_fall t_access_ns
end
