* Smallest strobe peak over the read cycles

* A cycle runs from one clock edge to the next and is a read when CE is high
* and WEN low 1 ns before its edge. Expects the vectors strobe_in, strobe_ce,
* strobe_wen, strobe_first_edge, strobe_period and vdd_level.
let strobe_half = 0.5*vdd_level
let strobe_cycles = floor((time[length(time)-1] - strobe_first_edge)/strobe_period)
let strobe_reads = 0
let strobe_lowest = 2*vdd_level
let strobe_failed = 0
let strobe_k = 0
while strobe_k < strobe_cycles
  let strobe_edge = strobe_first_edge + strobe_k*strobe_period
  let strobe_sample = strobe_edge - 1e-9
  let strobe_end = strobe_edge + strobe_period

  * A failed measure keeps the value set before it. Low levels sit a little
  * below ground, so the marker lies far below.
  let strobe_ce_level = -1e3
  let strobe_wen_level = -1e3
  meas tran strobe_ce_level find strobe_ce at=$&strobe_sample
  meas tran strobe_wen_level find strobe_wen at=$&strobe_sample
  if strobe_ce_level < -1
    let strobe_failed = 1
  end
  if strobe_wen_level < -1
    let strobe_failed = 1
  end
  if strobe_ce_level > strobe_half
    if strobe_wen_level < strobe_half
      let strobe_peak = 2*vdd_level
      meas tran strobe_peak max strobe_in from=$&strobe_edge to=$&strobe_end
      if strobe_peak > 1.5*vdd_level
        let strobe_failed = 1
      end
      let strobe_reads = strobe_reads + 1
      if strobe_peak < strobe_lowest
        let strobe_lowest = strobe_peak
      end
    end
  end
  let strobe_k = strobe_k + 1
end

* print nothing without a read or after a failed measure, so that the row fails
echo "strobe_reads = $&strobe_reads"
if strobe_reads > 0 and strobe_failed = 0
  let strobe_peak_pct = strobe_lowest/vdd_level*100
  echo "strobe_peak_pct = $&strobe_peak_pct"
end
