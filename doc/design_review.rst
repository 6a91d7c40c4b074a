Design review
=============

The architecture of goa5t was reviewed before design work started, by
reading and hand calculation only. The table below keeps each fault that was
found, how serious it is, what the design does about it and which bench or
run covers it. A second reading of the architecture gave the cases D1 to D6
further down. The figures quoted come from `signoff sim` runs of the bench
that each row names, on the schematic netlists. The design notes give the
command lines.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read of 0 at ff starts like a write of 1 into a floating BLB. QB
       shares its charge with X and BLB and can fall far enough to turn P1
       on, so the cell flips.
     - Serious
     - Read-stability window between writing against the clamp and holding
       against a floating BLB. Short self-timed read, P2 sized against
       N1 and N3.
     - disturb bench (16 reads of one 0, lowest QB and highest Q), march
   * - R2
     - At ss, 1.62 V and 0 C the follower N1 and N3 lifts BLB only to about
       0.95 V, close to the threshold of a standard sense NMOS, and the read
       misses 8 ns.
     - Serious
     - N3 and the evaluate NMOS are nfet_01v8_lvt, and the read budget is
       taken against the follower ceiling.
     - blbread bench (BLB peak, time to the sense threshold, BL fall), march
       t_access_ns at ss
   * - R3
     - A read that lasts as long as a long clock high phase lets the other
       15 cells of the column leak into the released BLB until the sense
       NMOS fires and the selected cell flips.
     - Serious
     - Every access and X reset is self-timed from the rising clock edge, and
       a read ends a fixed delay after STRB.
     - hammer bench (15 cells at 1, one 0 read 32 times, and the converse
       column), and the held-clock bench: the core writes 0xFF to word 1
       and 0x00 to the other 15 words of its half, reads word 1 with CLK
       held high for 10.2 us, then reads all 16 words back (rows
       clock_held_read1 and clock_held_readback). It read back 128 of 128
       bits with Q held at the supply at every corner (final CI run on a
       clean clone, 2026-12-25, schematic); at sf its operating point needs
       the SPARSE solver (design notes)
   * - R4
     - When N3 leaks no more than a driver, X rises at sf and 70 C and the
       pull-down of the low node collapses.
     - Serious
     - N3 twice the width of a driver, and the leakage bench leaves X free.
     - leakage bench at every corner, 0 C and 70 C
   * - R5
     - Threshold mismatch spreads the log of the leakage ratio by about
       0.9 per sigma, so a nominal ratio of 1 fails half of the samples.
     - Serious
     - Nominal ratio of at least 7 at every corner and temperature. Not met
       at 0 C (see the pending list).
     - retention bench, 40 samples at ss and ff, 0 C and 70 C
   * - R6
     - An unwritten core starts at the symmetric operating point with both
       storage nodes high, which doubles the array leakage.
     - Serious
     - The standby bench writes a checkerboard first and prints the smallest
       split between Q and QB over all 256 cells.
     - standby bench, split_pct
   * - R7
     - An X reset while WE is still high writes 1 into all 16 cells of a
       column.
     - Serious
     - Hard ordering: WE and WEB low in every column before ALL rises, and ALL
       low before the next RD or WR, each with 0.3 ns margin.
     - timing bench, all_after_we_ns and cycle_end_ns, at every corner
   * - R8
     - A sweep that reads only word 31 compares the calibration with itself,
       so cal_excess can never fail.
     - Serious
     - The sweep reads all 32 words holding 0x00 at each code, and the figure
       is the calibrated code minus the shortest code at which every word
       passes.
     - march at every corner. The planted logic fault is not built yet.
   * - R9
     - The whole-core march may take about 44 minutes of CPU at one corner.
     - Serious
     - CPU of a 20-cycle run measured first and scaled. The whole pattern is
       kept, and the march has its own time-out.
     - CPU times of every whole-core bench at tt and ss in the README, from
       the CI run of commit c2d8e31: the march took 66 minutes at both, over
       its 45-minute target (pending, march-cpu)
   * - R10
     - Calibration that reads one written word up to eight times judges
       later codes on a disturbed cell.
     - Moderate
     - goa5t_cal writes 0x00 before every trial read.
     - march (cal_cycles), logic test case with a decaying word
   * - R11
     - The slowest of 256 mismatched cells may be 0.3 to 0.6 ns slower than
       word 31, against one guard step.
     - Moderate
     - The sweep compares every word. The mismatch march is not built yet.
     - on the pending list, together with D4
   * - R12
     - The clamp-to-wordline gap is smallest at sf and at ff with 1.98 V and
       0 C, and the march only shows a full flip.
     - Moderate
     - WLEN starts from a replica of the clamp gate inside goa5t_ctrl, not
       from the far column itself, because sensing column 15 would add a
       port and a wire across the array while the replica already holds the
       gap at every corner.
     - timing bench clamp_margin_ns, which senses the clamp gate of column
       15 and of column 0, at every corner and at ff, 1.98 V, 0 C
   * - R13
     - The X reset of 16 wordlines draws about 58 uA at 50 MHz, more than its
       budget.
     - Moderate
     - 60 uA budget, taken from the reserve.
     - power bench at tt, split by the core's supply pins: the X reset
       (the decoder's current while ALL is high) draws 111.3 uA, 1.9 times
       the 60 uA budget, and the whole core 311.7 uA against 300 uA
       (pending)
   * - R14
     - A drawn column judged only in the models configuration gets no DRC,
       LVS or extraction.
     - Moderate
     - The drawn column gets a layout key and a configuration of kind analog
       of its own.
     - not built yet (drawn column on the pending list)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Repeated reads of a 0 dip QB, so P1 charges the undriven low node a
       little on every read. Only leakage removes that charge, so a read-only
       workload could pump the node until the cell flips.
     - Serious
     - The charge let into a low node by one access must stay below what
       leakage removes in a cycle at 0 C, in the selected row and the idle
       rows.
     - disturb bench, 128 reads of one 0 with the low nodes of the idle rows
       tracked, at every corner. Every low node settles below ground and
       moves by less than 1 mV over the last 16 reads (rows read_disturb,
       read_pump, idle_pump and idle_low)
   * - D2
     - A nominal leakage ratio of 7 passes 40 samples but leaves about four
       of 256 cells below a ratio of 1.
     - Serious
     - The nominal ratio must reach about 37 (4 sigma of the log at 0.9 per
       sigma) at every corner and temperature, checked from the sampled mean
       and sigma of the log.
     - on the pending list under self_refresh
   * - D3
     - A code calibrated at 1.98 V is never read with at 1.62 V, where BLB
       slows about 2.6 times and the delay line only about 1.5 times.
     - Serious
     - The delay line must track the read path within one guard step.
     - The case holds. blbread and delay were run at the five processes,
       0 C and 70 C, 1.62 V and 1.98 V. From 1.98 V to 1.62 V the read path
       (WL to BL at half supply) slows by 0.65 to 1.41 ns and the delay line
       at code 1 by only 0.36 to 0.86 ns. At fs and 0 C the strobe loses
       0.87 ns against the data, twice the 0.44 ns step. Still open, with
       the drift bench that calibrates at each extreme and reads at the
       others on the pending list
   * - D4
     - One guard step may not cover a bit that mismatch makes slower than
       word 31.
     - Serious
     - Delay step sized so that one guard step covers the slowest of 256
       bits against the slowest of word 31.
     - The case holds at ss. blbread was run over 40 mismatch samples at ss
       and fs (schematic). At ss the read time (WL to BL) has a mean of
       2.20 ns and a sigma of 0.21 ns, so the 0.64 ns step is 3.0 sigma.
       The slowest of 256 bits lies about 1.5 sigma above the slowest of
       word 31 in a typical macro, but about 3.8 sigma above it in the
       worst 1% of macros. At fs the sigma is 0.06 ns against a 0.29 ns
       step. Still open, with the mismatch bench on the pending list
   * - D5
     - A 1 read against 15 zeros in its column at ff, 1.98 V, 70 C, where the
       zeros' N3 leak into the floating BLB.
     - Moderate
     - Read ends a fixed delay after STRB, and the hammer bench has a column
       that reads a 1 against 15 zeros.
     - hammer bench at every corner, 32 reads of a 1 against 15 zeros and
       32 reads of a 0 against 15 ones (rows hammer_read1 and
       hammer_read0). The extracted column is not drawn yet
   * - D6
     - The standby and active rows judge the core alone, while goa5t_cal is
       part of the macro.
     - Moderate
     - goa5t_cal gets an entry in both budgets, and its leakage and 50 MHz
       current are added to the figures the rows judge.
     - not built yet, because the flow that gives its power is not built
       (pending)

Findings of the review of the first circuit
-------------------------------------------

The first landed circuit, the whole core on the schematic, was reviewed by
reading its netlists, benches and records and by rerunning short benches and
single devices at one corner, with a profile of the march on cut copies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The retention bench printed a cell only when its high node stood more
       than half the supply above its low node, so a flipped cell dropped
       out of hold_low and hold_high.
     - Serious
     - Every cell of every sample prints both figures, and the lost cells
       are counted.
     - retention bench, row retention_lost (0 cells), and the tests of the
       count
   * - L2
     - Hidden self-refresh was given up on the premise that the off pfet's
       leakage does not move with channel length.
     - Serious
     - P1, P2, N1, N2 and N3 sized again over the kit's bins, with N3's
       leakage held against N1's.
     - leakage bench at every corner, 0 C and 70 C (rows self_refresh and
       the N3 leakage row), retention, disturb and hammer benches
   * - L3
     - The march started from the content that the operating point left,
       and at sf that content moved the calibrated code.
     - Serious
     - A `.ic` on every Q and QB. The march starts from all zeros, the
       hardest start for the calibration.
     - march at every corner. The held-clock, standby, power and timing
       benches start from set contents too
   * - L4
     - The whole-core march was too slow for CI to grow, and its CPU time
       was misread.
     - Serious
     - No padding or idle cycles between sweep steps, steps up to 2 ns
       with bypass, standby taken from a set checkerboard, the held-clock
       bench started from a set content. The smallest STRB peak is a row.
     - row strobe_peak, `make converge` and `make march-step` (step
       control against 50 ps). The march still takes about 60 minutes of
       CPU at tt, over its 45-minute target, and its calibrated code at tt
       moves with the step control (both pending)
   * - L5
     - The strobe delay line does not track the read path over supply.
     - Serious
     - A bias that follows the BLB follower ceiling.
     - drift bench, row drift_errors, met with the present line. The bias
       is not built, and the supply move spends the guard step (pending,
       supply-drift)
   * - L6
     - The standby and active rows judged less than the whole macro, and
       the standby current was taken while the low nodes still relaxed.
     - Moderate
     - Standby taken from a set checkerboard after three idle edges and
       10 ms of settling under Gear integration, with gmin at 1e-15 S, and
       its drift over the second half of the run printed. The periphery
       wire estimates (goa5t_periwire) are part of the core.
     - rows standby, standby_settled and active, met at every corner.
       goa5t_cal's current is still missing (pending, cal-current)
   * - L7
     - The read-0 disturb margin was thin and unsampled.
     - Serious
     - Disturb bench over 40 fixed-seed mismatch samples at ff and sf.
     - disturb bench with its sampled row
   * - L8
     - Checks could be fooled: a must-fail case refused for any error, no
       must-fail reset case, no known answer for the access arithmetic.
     - Moderate
     - Must-fail cases name the reason they must fail for, a reset case
       that must fail, known-answer decks for the access, strobe peak,
       delay step and worst-of picks.
     - `make logic-test measure-test runner-test`

Review of the tracking bias for the strobe
------------------------------------------

A change to goa5t_delayline was reviewed before it was built, by one
reviewer who was given only the specification and the change. The change
proposed an nfet_01v8_lvt replica follower from VDD (gate and drain at VDD)
making a node VF that copies the BLB ceiling, loaded by an nfet sink
switched by EN and clamped to ground while EN is low, with every stage
starved on its falling edge by an lvt foot gated by VF, and the switched MIM
loads kept. The reviewer worked each process corner at 1.62 V and 1.98 V, at
0 C and 70 C, with single-device ngspice runs (an N3-sized follower charging
35 fF, a 1/0.15 um lvt foot discharging 20 fF, a 0.42/0.15 um nfet switch
into a MIM) and hand estimates, and wrote no project file. The proposal was
not built as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With EN low the clamp fights the replica, whose gate and drain sit at
       VDD: 198 to 492 uA into the bias, VF only down to 0.29 to 0.43 V.
     - Must fix
     - Drive the replica from EN, and measure the EN-low current at the
       block's supply pin.
     - not built (pending, supply-drift)
   * - B2
     - The EN NAND before the stages and the and2 after them make the
       stages' edges rise on START, so a starved falling edge delays the
       reset, not the strobe, and the first stage floats with EN low.
     - Must fix
     - Turn the chain's polarity round so that the starved edge makes the
       strobe and a pfet holds every idle node.
     - not built (pending, supply-drift)
   * - B3
     - An nfet switch charges its MIM only to VDD less a threshold. At fs
       and 1.62 V every code gives the same delay, and the load depends on
       how long the stage sat idle.
     - Must fix
     - Transmission-gate switches or a structure with a full swing.
     - not built (pending, supply-drift)
   * - B4
     - The read of 0 slows 4.2 times at ff and 2.5 times at ss from 1.98 V
       to 1.62 V, and at 1.98 V it is faster at fs than at ss, so a part of
       it is PMOS-limited (MPW raising WE), which an NMOS-only bias does
       not copy.
     - Must fix
     - Split the read by segment and let the bias copy the part that sets
       its supply dependence.
     - the split was run on a copy of blbread: at 1.62 V the weak MPW
       raising WE sets the read. The bias is not built (pending,
       supply-drift)
   * - B5
     - One guard step must cover the mismatch of the read, the tracking
       error, temperature and the bias's own mismatch. At ss, 0 C and
       1.62 V about 1.45 ns would be needed, and code 6 would then break
       the 8 ns access.
     - Must fix
     - A step budget over all four, checked against the access limit.
     - not built (pending, supply-drift and mismatch-read)
   * - B6
     - An nfet sink gated by EN carries 7.6 to 21.9 uA, growing with the
       supply, and leaves the foot 0.10 V of headroom at fs, 0 C, 1.62 V.
     - Should fix
     - A small sink current that does not grow with the supply.
     - not built (pending, supply-drift)
   * - B7
     - One sigma of the foot's threshold moves the stage delay by about
       20 % at 1.62 V and 4.5 % at 1.98 V, and calibration removes it only
       at the supply of start-up.
     - Should fix
     - Size the replica and the feet for matching, and sample the drift
       bench.
     - not built (pending, supply-drift)
   * - B8
     - At fs and 1.98 V the read is 41 % slower at 70 C than at 0 C while
       the line is 5 % faster, and the planned drift bench held
       temperature fixed.
     - Should fix
     - Cross supply and temperature between calibration and read, in both
       directions.
     - drift bench, row drift_errors, in all 16 directions between 1.62 and
       1.98 V and 0 and 70 C at every corner, without mismatch samples
   * - B9
     - The 1 ns lead of EN over START is shortest at ff and 1.98 V, and a
       weak sink let VF overshoot by 0.12 V.
     - Should fix
     - Show settling at ff and 1.98 V, from above and below, as a delay
       error.
     - not built (pending, supply-drift)
   * - B10
     - Body effect of the replica adds a few tens of millivolts of error.
     - Note
     - Give the replica N3's width and length.
     - not built
   * - B11
     - The sink's current takes 4 to 11 uA of the delay line and
       readout's 30 uA.
     - Note
     - A small sink.
     - not built
   * - B12
     - The stages share VF, so one foot's edge can kick the next stage's
       bias.
     - Note
     - Check with the real foot sizes, or a local capacitor on VF.
     - not built

Review of the replica-biased line
---------------------------------

A second change to goa5t_delayline answered B1 to B12 and was reviewed
before it was built, again by one reviewer who was given only the
specification and the change. In it, two current-starved inverter stages
are starved on their falling edges, which make STRB, by lvt feet
(nfet_01v8_lvt 4.0/0.15 um) mirrored 2:1 from one bias branch that copies
the read of 0 at DC: two pfet_01v8 in series at 0.35 of MPW's width and
MPW's length, a diode copy of N1, a copy of N3 gated by EN, and a diode copy
of MEVAL holding VB on a 10 um2 MIM between reads. Unit loads of 1 um2 MIM
sit behind one transmission gate each. The designer's scratch decks (the
drift bench cut to its calibration read, every process at 1.62 V and
1.98 V, 0 C and 70 C, schematic columns of commit 350d3f8) gave a move of
the calibration read of 0.08 to 0.48 of a code over the four conditions,
against 0.14 to 0.68 for the present line, and at most 0.24 nA at the
block's supply pin with EN low. The reviewer checked the bias's operating
point, the idle leakage of VB and the off currents with single-device
ngspice runs (within about 7 % of the change's figures), and worked the
settling, mismatch and code range by hand from them. The line was not
built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After reset or a long idle VB starts at ground. At ss, 0 C and
       1.62 V it reaches 0.19 of its settled value at START and 95 % about
       5 ns after EN, so the first strobe comes 2 to 3 ns late, or after
       START has fallen, and the flops keep the previous word.
     - Must fix
     - Raise DEN a cycle before the first read after an idle, or keep the
       bias on while the clock runs, and never leave a stale word when
       STRB misses START.
     - not built (pending, supply-drift)
   * - C2
     - Codes 6 and 7 at ss, 0 C and 1.62 V did not strobe before START fell
       in the designer's own deck.
     - Must fix
     - Show START held until STRB in the real control, or keep the upper
       codes out of use at that corner.
     - not built (pending, supply-drift)
   * - C3
     - One sigma of the bias's mismatch is about 24 % of the foot current
       and, after a move, leaves 3 to 7 % of the starved delay, mostly from
       temperature (the sense diode's gm/I falls from about 24 /V at 0 C to
       17 /V at 70 C). At 3 sigma the margins at ss and fs go below zero.
     - Must fix
     - About nine times the gate area in the sense copy, the N1 copy and
       the feet, with longer feet, then a new step budget.
     - not built (pending, supply-drift)
   * - C4
     - A part calibrated at ss and 1.98 V, used at 1.62 V and 0 C, keeps
       code 3 and reaches about 8.2 ns of access against 8 ns.
     - Must fix
     - Lower the fixed part of the line at ss rather than the unit load.
     - not built (pending, supply-drift)
   * - C5
     - The supply tracking rests on three effects that happen to cancel,
       among them the feet's drain-induced barrier lowering: at L = 0.15 um
       a foot at 1.2 V of drain carries 1.6 (ss) to 2.4 (ff) times its
       current at VB, 1.15 times at L = 0.5 um. It also explains why the
       designer found the tracking broken by a wider MPW.
     - Should fix
     - Measure the feet's drain voltage and mirror ratio in the delay
       bench, and retune the whole branch together.
     - not built
   * - C6
     - The margins are taken from half-supply crossings of the mux output
       and the strobe, not from the capture flops.
     - Should fix
     - Take pass and fail from the flops.
     - not built
   * - C7
     - The line adds 5 to 7 uA to the active row, which is already missed.
     - Should fix
     - A power plan for the active row, starting with the crowbar current
       of the gates driven by the starved edges.
     - not built (pending, active)
   * - C8
     - The replica pfets keep 0.17 V of headroom at fs, 0 C and 1.62 V.
     - Note
     - Check a supply droop inside the macro.
     - not built
   * - C9
     - A supply step from 1.98 V to 1.62 V between reads leaves VB 5 to
       7 mV high at START, about 0.1 to 0.2 ns of early strobe.
     - Note
     - Supply steps with VB held, in both directions.
     - not built
   * - C10
     - VB droops by about 1 mV per microsecond at ff and 70 C, so only
       idles of 30 to 300 us show it, and at 0 C the default gmin leaks as
       much as the devices.
     - Note
     - Long idles at 70 C with gmin of 1e-15 S or lower.
     - not built
   * - C11
     - The unit MIM moves by 16 to 18 % between the kit's capacitor sets,
       while the column's wire loads do not.
     - Note
     - Add the low capacitor set at ff and fs to the range check.
     - not built
   * - C12
     - With EN low VB, the branch's inner nodes and the unused unit-load
       nodes float. None conducts.
     - Note
     - Start-up bench from DC.
     - not built

Review of the dummy column for the strobe
-----------------------------------------

After the drawn core was reviewed, a dummy column in front of the coded
steps was proposed for goa5t_delayline, and one reviewer who had only the
specification and the changed architecture worked cases through it by
reading, with no simulation. The rows below are the review's findings on the
strobe. The line was then built as changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The switched-capacitor line trips near half the supply, while the
       read trips when WE has lifted BLB through the N1 and N3 follower
       past the evaluate device's lvt threshold, about 50 % of 1.98 V but
       62 % of 1.62 V, so a code calibrated at one supply loses its guard
       step at the other.
     - Serious
     - A dummy column (copies of MPW, the WE load, one cell, BLB with its
       clamp, the evaluate device and the mux) in front of the coded
       steps, with no DC bias.
     - drift bench at every corner (first passing code at each supply and
       temperature, every direction read), delay bench
   * - S2
     - A guard step of 0.2 ns does not cover the slowest of 256 bits: the
       40-sample spread with the calibration's fill is up to 0.42 ns at
       ss, and a step timed like a gate grows less than the read when the
       supply falls.
     - Serious
     - Steps that scale with the dummy's read (unit loads on a copy of WE
       behind a starved pfet), each at least the 40-sample spread at every
       corner and both supplies, mismatch samples in the drift bench, and
       guard_margin held after a move in both directions.
     - guard_margin (mismatch read bench, ss and fs), strobe_step; the
       drift bench's mismatch and the margin after a move are not built
       (pending, supply-drift)

Findings in use
---------------

These faults were found in the landed design after its reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Five ideal 0 V sources inside goa5t_core split the supply current.
     - Minor
     - One supply pin per block kind, tied and measured in the benches.
     - tests/check_core_elements.tcl
   * - U2
     - README gave no input hold time, and the access at ss without its Q
       load or the kit cells' missing layout parasitics.
     - Moderate
     - README gives the 2 ns hold, the load and the parasitics.
     - every core bench holds inputs 2 ns or more
