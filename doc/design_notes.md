# Design notes

Each entry is a design failure met while building goa5t, with its cause and its fix or present state.

## Leakage figures swamped by gmin

The first leakage run of a minimum-size cell at tt and 0 C showed the low node settling near 1.08 V, and every device appeared to leak about 1 to 2 pA. The cause was ngspice's default gmin of 1e-12 S across each junction, which alone carries 1.6 pA at 1.6 V. Every deck that measures leakage or retention now sets gmin to 1e-15 S or lower, and the cell's currents were measured again.

## Hidden self-refresh and the cell's sizes

A stored 0 is held by leakage alone. The off driver on the low side (N2 for Q, N1 for QB) pulls the low node into X, and N3 drains X into the clamped BLB, while the off pfet on the same side (P1 for Q) and its drain junction pull the node up. The leakage bench holds the low node at 10 % of the supply, leaves X free and prints pull-down over pull-up leakage as `ratio` (row self_refresh, at least 1 at 0 C and 70 C in every corner). It also prints `n3_over_n1`, the off current of N3 over that of N1 with gate, source and body at ground and the drain at the supply.

### The earlier premise was wrong

The first sizing assumed that the off pfet's current, almost all gate-induced drain leakage when cold, barely moves with temperature or channel length. With the kit's combined models that signoff uses, it moves a great deal with both length and width. The device scan in the shared notes (low-node leakage of single devices, 0 C) gives 36.5 fA for a 1.0/0.35 um pfet_01v8 and 4.1 fA at L = 0.25 um (tt), and 132 fA against 18.5 fA at fs, 1.98 V. A scratch run of the same scan, extended to widths of 1.65 to 4.0 um and lengths of 0.25 to 0.32 um, shows that wider devices at L near 0.27 to 0.29 um leak less again when cold, while L of 0.29 um or more keeps the subthreshold current down at 70 C. The single-device sweep that the premise came from is not part of the project, so how it was set up is not known. The sizes below replace it.

### What bounds the sizes

| Limit | Why | Effect on the cell |
|---|---|---|
| Ratio at fs | fs has the slow NMOS and the fast PMOS, so the least pull-down meets the most pull-up, at 0 C (pfet GIDL) and at 70 C (pfet subthreshold current) | Needs a wide driver and a pfet at the low point of its GIDL |
| N3 gate area | The X reset raises all 16 wordlines every cycle, so all 256 N3 gates switch at 50 MHz. At tt each extra fF of N3 gate adds about 23 uA to the active current (row active, at most 300 uA, 209 uA before this change) | N3 stays near 3 um at L = 0.15 um |
| N1 and N2 gate area | 16 N1 gates load WE, and WE is raised in a read by a deliberately weak pull-up, so a larger driver slows every read. Each extra fF on N1 adds about 11.5 uA of active current | N1 and N2 at 1.5/0.2 um, with the column's read pull-up widened to match |
| Write at fs | A stronger P1 opposes the write through N2 and N3 | A driver of 1.0/0.25 um failed to write at fs (below) |

The gate loads come from a scratch ngspice run at tt (gate charge from 0 V to 1.8 V, source, drain and body at ground): 2.52 fF for a 2.0/0.15 um nfet_01v8_lvt, 1.22 fF for 1.0/0.15 um, 3.74 fF for 2.0/0.25 um.

A longer driver (L = 0.2 um) cuts the drain-induced leakage of the high-side driver into X several times, while its pull-down at the low node, where it sees only 10 % of the supply, hardly changes. That keeps X near ground without a large N3. It also makes N3 leak far more than N1 at the full drain bias in the fast corners, so `n3_over_n1` rises well above 10 there while X stays within 29 mV of ground at every corner.

### Attempts

Every attempt below was run with the leakage bench on the schematic cell (`signoff sim signoff/goa5t.toml leakage --corner tt,ss,ff,sf,fs --at temp=0,70`). Ratios are given as tt, ss, ff, sf, fs. The added active current is estimated from the gate loads above, against the first cell (N1 1.0/0.15 um, N3 2.0/0.15 um).

| Attempt | P1, P2 (W/L um) | N1, N2 (W/L um) | N3 (W/L um) | Ratio at 0 C | Ratio at 70 C | N3 over N1 | Added active current |
|---|---|---|---|---|---|---|---|
| 1 | minimum | minimum | minimum | 0.0015, 0.0009, 0.001, 0.56, 1.6e-6 | 0.002, 0.007, 0.0015, 0.59, 4e-5 | not run | none |
| 2 | 0.42/0.5 | 1.0/0.15 | 2.0/0.15 | 0.060, 0.070, 0.064, 1.75, 0.0027 | 6.8, 5.3, 8.0, 56.7, 0.76 | not run | none |
| 3 | 1.0/0.35 | 1.0/0.15 | 2.0/0.15 | 0.18, 0.24, 0.15, 5.98, 0.0073 | 8.24, 4.57, 11.7, 46.7, 1.22 | 3.7 to 14.8 | none |
| 4 | 1.0/0.25 | 1.0/0.15 | 2.0/0.15 | 1.63, 30.8, 0.81, 62.3, 0.052 | 3.86, 3.08, 3.48, 41.0, 0.19 | 3.7 to 14.8 | none |
| 5 | 1.65/0.25 | 1.0/0.15 | 8.0/0.15 | 157, 94.3, 153, 4420, 1.38 | 10.0, 4.95, 15.5, 82.5, 0.59 | 19 to 154 | about 170 uA |
| 6 | 1.65/0.25 | 2.0/0.15 | 8.0/0.15 | 158, 169, 43.3, 4040, 1.62 | 13.7, 9.84, 7.84, 97.3, 0.95 | 5.1 to 10.6 | about 190 uA |
| 7 | 1.65/0.26 | 2.0/0.15 | 8.0/0.15 | 109, 164, 24.2, 4130, 0.96 | 16.8, 10.8, 11.3, 102, 1.40 | 5.1 to 10.6 | about 190 uA |
| 8 | 1.65/0.25 | 3.0/0.15 | 12.0/0.15 | 208, 255, 43.5, 4900, 2.14 | 19.1, 15.4, 8.84, 134, 1.35 | 4.2 to 7.4 | about 320 uA |
| 9 | 3.0/0.29 | 2.0/0.25 | 3.0/0.15 | 366, 134, 320, 2450, 6.01 | 12.1, 5.77, 23.9, 45.1, 2.39 | 6.7 to 496 | about 55 uA |
| 10 | 3.0/0.29 | 1.5/0.2 | 3.0/0.15 | 285, 101, 265, 2080, 4.23 | 10.1, 4.47, 21.9, 41.0, 1.84 | 7.7 to 258 | about 41 uA |
| 11 (kept) | 3.0/0.29 | 1.5/0.2 | 2.5/0.15 | 248, 86.6, 237, 1863, 3.56 | 8.97, 4.02, 19.9, 37.0, 1.65 | 5.9 to 190 | 72 uA measured |

Attempts 5 to 8 meet or nearly meet the ratio, but their N3 alone would add 170 to 320 uA to the active current. Attempt 9 gives the best ratio that the active current allows, but its read of 0 at ss took 3.04 ns from WL to BL against 1.87 ns before (`signoff sim signoff/goa5t.toml blbread --corner ss`), because 16 larger N1 gates loaded WE (section on WE below). Smaller drivers were tried for the read: N1 at 1.0/0.25 um failed to write a 0 at fs (1.98 V, 0 C), with P1 at 3.0/0.29 um holding Q, so BLB never rose in the following read.

Attempt 10 met self_refresh at every corner and both temperatures, worst at fs (4.23 at 0 C, 1.84 at 70 C), where attempt 3 gave 0.0073 and 1.22. On the core with the periphery wire estimates and a defined start, though, it drew 302.4 uA in the power bench at tt against the 300 uA of row active (`signoff sim signoff/goa5t.toml power --corner tt`, commit 36d5b90, schematic). The first cell drew 228.2 uA in the same deck before the periphery wire estimates were added (commit a7caafd).

Attempt 11 is kept. N3 narrows to 2.5 um, which brings the power bench to 281.0 uA (same command, commit 4437df7) and still meets self_refresh at every corner and both temperatures, worst at fs (3.56 at 0 C, 1.65 at 70 C). The nominal ratio stays below the 7 that the design review asks of every corner (finding R5) at fs at both temperatures and at ss, 70 C (4.02). `n3_over_n1` is at least 5.9 at every corner and temperature, but above 10 in tt, ff, sf and fs, because N1 is longer than N3. With attempt 11 the hammer bench reads 32 of 32 of each value at every corner, the timing bench meets every hard ordering (smallest clamp margin 0.338 ns at ff), and the retention bench over 40 samples at ss and ff puts the highest low node at 6.43 % of the supply (ss, 0 C) with no cell lost (`signoff sim signoff/goa5t.toml hammer --corner tt,ss,ff,sf,fs`, the same for timing, and `signoff sim signoff/goa5t.toml retention`, commit 4437df7). The tables below were made with attempt 10 and have not been rerun.

Note that the pfet's length sits in a narrow low point of the model's GIDL when cold. At W = 3.0 um and fs, 0 C, the extended scan gives 0.38 fA at L = 0.28 um and 2.97 fA at L = 0.30 um, so the 0 C margin at fs rests on how well the model follows the silicon there.

### Retention over mismatch

The retention bench over 40 samples (`signoff sim signoff/goa5t.toml retention`, schematic) puts the highest low node at 4.62 % of the supply (ss, 0 C) against the 10 % of hold_low, and loses no cell. At sf and fs, run once outside CI (`signoff sim signoff/goa5t.toml retention --corner sf,fs --samples 40`), the highest low node is 2.81 % (sf, 0 C), 2.45 % (sf, 70 C), 9.79 % (fs, 70 C) and 16.1 % (fs, 0 C). At fs and 0 C, 63 of 640 cells sit above 10 %, with no cell lost. The spread there is what the nominal ratio of 7 of finding R5 was meant to cover, and the kept cell reaches 4.23.

### Checks of the kept cell

A larger P2 opposes the write and a larger N3 loads BLB, so the column benches were run again at the five corners of the specification (schematic, with the new wire estimates and MPW at 1.2/0.5 um). The first cell's figures come from the same decks with the first cell's netlists.

| Corner | Write, WL0 to Q crossing QB (ns), first cell / kept | Read, WL to BL at half the supply (ns), first cell / kept | Lowest QB in 128 reads of 0 (% of supply), kept |
|---|---|---|---|
| tt | 0.067 / 0.141 | 0.63 / 0.64 | 94.6 |
| ss | 0.092 / 0.194 | 1.87 / 1.43 | 95.7 |
| ff | 0.054 / 0.124 | 0.29 / 0.29 | 86.0 |
| sf | 0.084 / 0.161 | 1.43 / 1.33 | 95.4 |
| fs | 0.058 / 0.150 | 0.37 / 0.37 | 88.0 |

The write and read times come from `signoff sim signoff/goa5t.toml blbread --corner tt,ss,ff,sf,fs`, the lowest QB from the disturb bench at the same corners. The write takes about twice as long, still far inside the wordline pulse. The read is no slower at any corner and 0.44 ns faster at ss. At ff and 70 C the read of 0 now dips QB to 1.70 V, against 1.347 V with the first cell (design review, L7) and P1 turning on near 1.18 V. Every disturb row (128 reads right, no pumping, idle low nodes at -20.0 % at worst) and both hammer rows (32 reads of each value at every corner) are met.

Over 40 fixed-seed mismatch samples at ff and sf (rows read_disturb_mismatch and read_disturb_mismatch_reads, `signoff sim signoff/goa5t.toml disturb -j 2 --corner ff,sf --samples 40`, schematic), every sample read its 0 right 128 times, and the lowest QB was 85.2 % of the supply at ff (85.2 % to 87.1 % over the samples) and 95.3 % at sf, against a row limit of 75 %. That run took 6051 s of user CPU for 82 runs (the 80 samples and the two nominal runs), about 74 s a run, or 51 minutes of wall time on two cores. To make it affordable, the disturb deck now caps its time step at 100 ps. In CI the two rows add about 100 minutes of CPU.

The ctrl bench with the wider replica load (`signoff sim signoff/goa5t.toml ctrl --corner tt,ss,ff,sf,fs`) gives at least 0.405 ns of clamp margin, 0.410 ns of wordline-off margin and 0.403 ns from WE low to ALL rising, all at ff, and 7.36 ns from ALL low to the next access at ss. The power bench at tt (`signoff sim signoff/goa5t.toml power --corner tt`, one run, schematic) draws 271.6 uA against 209.0 uA for the first cell in the same deck, so 28 uA remain under the 300 uA of row active. The estimate from gate loads alone was about 41 uA. How the measured 62.6 uA splits by branch has not been looked into.

## Loop variables swallowed by node names

The first standby run at ff gave no figure, with 512 "no such vector" errors. In an ngspice control loop, `$column.xc$row.q` is read as the variables `column.xc` and `row.q`, because a variable name may contain a dot. The benches now write `{$column}` and `{$row}` wherever a loop variable sits inside a node name.

## Low nodes below ground after a write

The 128-read disturb runs show every low node of the column sitting 0.13 to 0.34 V below ground, selected and idle rows alike. The falling edges of WE and WEB couple through the gate-drain overlap of N1 and N2 into the undriven low node, and nothing restores it except leakage and the drain junction. This helps retention during reads, so no change was made. The read cell's low node creeps up by 9 to 30 mV over the first 16 reads and then stays within 1 mV, so repeated reads do not pump it toward a flip.

## Strobe code does not survive a supply drop

The calibration picks its code at the supply and temperature of start-up, and nothing recalibrates it when the supply moves inside its range. The blbread and delay benches were run at every process, at 0 C and 70 C, and at 1.62 V and 1.98 V (`signoff sim signoff/goa5t.toml blbread --corner tt,ss,ff,sf,fs --at vdd=1.62,1.98 --at temp=0,70`, and the same for delay, schematic). The read path is timed from WL to BL at half the supply, and the delay line at code 1.

| Process, temperature | Read path, 1.98 V to 1.62 V (ns) | Switched-capacitor line, code 1, 1.98 V to 1.62 V (ns) | Strobe loss (ns) |
|---|---|---|---|
| tt, 0 C | 0.46 to 1.59 | 0.93 to 1.56 | 0.49 |
| tt, 70 C | 0.51 to 1.43 | 0.94 to 1.42 | 0.44 |
| ss, 0 C | 0.75 to 1.87 | 1.19 to 2.05 | 0.26 |
| ss, 70 C | 0.75 to 1.51 | 1.20 to 1.86 | 0.09 |
| ff, 0 C | 0.24 to 1.01 | 0.74 to 1.20 | 0.32 |
| ff, 70 C | 0.29 to 0.94 | 0.75 to 1.11 | 0.29 |
| sf, 0 C | 0.43 to 1.59 | 0.95 to 1.71 | 0.40 |
| sf, 70 C | 0.50 to 1.43 | 0.93 to 1.49 | 0.36 |
| fs, 0 C | 0.37 to 1.78 | 0.91 to 1.45 | 0.87 |
| fs, 70 C | 0.52 to 1.49 | 0.93 to 1.38 | 0.52 |

The read path slows 2 to 4.8 times while the current-starved stages slow only about 1.6 times. From these figures alone, a code calibrated at 1.98 V at fs and 0 C was expected to read 0s as 1s after the supply falls to 1.62 V, because the loss is twice the 0.44 ns guard step there.

### Where the read spends its time

The read was split by segment with a scratch copy of blbread that also probes WE and the cell's X node (schematic, every process at 0 C and 70 C, both supplies). In blbread, RD rises 0.60 ns before the wordline, so WE is already on its way up when WL rises. The times below are from WL at half the supply, at 0 C.

| Process | WE when WL rises (V), 1.98 / 1.62 V | WL to BLB at 0.45 V (ns), 1.98 / 1.62 V | BLB at 0.45 V to BL at half supply (ns), 1.98 / 1.62 V |
|---|---|---|---|
| ss | 1.14 / 0.40 | 0.16 / 0.85 | 0.31 / 0.56 |
| ff | 1.39 / 0.55 | 0.06 / 0.58 | 0.10 / 0.28 |
| sf | 1.23 / 0.40 | 0.08 / 0.78 | 0.12 / 0.26 |
| fs | 1.39 / 0.55 | 0.10 / 0.68 | 0.25 / 0.76 |

At 1.98 V, WE is above 1.1 V when the wordline opens, so BLB follows at once and the NMOS sense stage sets the read. At 1.62 V, WE has reached only 0.40 to 0.55 V, and most of the read is spent waiting for the weak pull-up MPW (pfet_01v8, L = 0.5 um) to raise WE, and with it X and BLB, past the follower's threshold. That segment grows 5 to 10 times between the supplies, while BLB to BL grows 2 to 3 times. The supply dependence of the read therefore comes mostly from a long-channel PMOS charging the N1 gates at low headroom, and an NMOS-only bias that follows the BLB ceiling would not copy it.

### The drift bench

The drift bench (benches/drift.sp, row drift_errors) reads two schematic columns with their wire estimates, sharing 16 wordline drivers and eight delay lines, one for each code, each with a capture flop per column behind the column's mux. Each line has its own DSTART and DEN gates (and2_1), as the core has for its one line. RD, DSTART and DEN keep the windows of the column bench (the core at ss with code 7), so every code strobes inside START. Since commit 7274005 the wordlines follow WLEN through a copy of the decoder's enable inverter, row gate and driver, so they move with the supply as the core's do. Before that commit they had fixed edges, which held the array's wordline still while a strobe built from gates moved with the supply. The rows other than row 15 hold 1 in one column and 0 in the other, row 15 the opposite. Cycle 0 is a dummy read, cycle 1 reads row 15 (in the first column the calibration read, a 0 against 15 ones) and the next 15 cycles read the other rows, so 32 reads cover every bit in both values. One ngspice run per corner repeats this at 1.98 V and 1.62 V, at 0 C and 70 C, through `alterparam`, `reset` and `option temp`. benches/drift_reads.tcl takes the first passing code plus one at each condition from the calibration read, reads every condition at every calibrated code, and prints the wrong reads of each of the 16 directions (same condition included) as `drift_errors`. Its known answers are in tests/run_drift_reads.tcl (`make drift-test`).

Two details of the bench matter. The first read after the operating point passed one code earlier than the same read in later cycles (tt, 1.98 V, 0 C), so the bench starts with a dummy read. A strobe edge and a data edge at 100 ps steps with trtol 1 fall within 10 ps of a run with 20 ps steps, at half the CPU time, while 50 ps steps with the default trtol moved the calibration read at tt, 1.62 V to the next code.

With the switched-capacitor line that came before the dummy column, every direction read all 32 bits right at every corner (`signoff sim signoff/goa5t.toml drift` at each corner, schematic, the bench as first committed on top of ff5b8d9, with fixed wordline edges). The first passing code of the calibration read was:

| Process | 1.98 V, 0 C | 1.62 V, 0 C | 1.98 V, 70 C | 1.62 V, 70 C | CPU time (s) |
|---|---|---|---|---|---|
| tt | 2 | 2 | 1 | 1 | 182 |
| ss | 1 | 2 | 1 | 2 | about 174 |
| ff | 2 | 1 | 2 | 1 | about 169 |
| sf | 2 | 2 | 2 | 1 | about 169 |
| fs | 2 | 2 | 1 | 2 | about 174 |

CPU times are user time on one thread per run. ss and fs ran together (347 s for both), as did ff and sf (338 s). No direction fails, because the first passing code moves by at most one step between any two conditions. In the worst direction of every corner, though, that step is the guard step. At ss a code calibrated at 1.98 V (code 2) is the first passing code at 1.62 V, at fs the same holds from 1.98 V, 70 C to 1.62 V, and at ff and sf from 1.62 V to 1.98 V. No step is then left for the mismatch of the other 248 bits (section on one guard step below), so a macro with a slow bit would fail after such a move. The drift bench has no mismatch samples yet, and that combination is what the tracking bias must fix.

### A replica of the read path

Scratch runs of a cut drift bench (dummy read, calibration read and one read of 0 against zeros, the same four conditions, schematic, decks outside the project) tried a delay line that copies the read path instead of starving inverter stages. The strobe starts when START and EN are both high. A copy of MPW (pfet_01v8 1.2/0.5 um, gate from a nand2_1) charges a replica WE loaded by N1-type gates (nfet_01v8_lvt, L = 0.2 um, source and drain grounded) and a MIM wire estimate. The code loads are MIM capacitors of binary weights on that node, switched by transmission gates so that they swing the full supply. A copy of N1 (drain at VDD) and of N3 (gate EN) drives a replica BLB with the junctions of 15 off N3 devices, a clamp and a copy of the sense device, whose BL copy is precharged while idle. An inverter and the and2_2 with START give STRB. With EN low every path is off, and with EN high and START low the replica WE is held at ground, so nothing flows either.

The table gives, for each attempt, the calibration read's crossing of half supply against the strobe of each code as a fractional code (data less code 0, over the step at code 0 to 1) at 1.98 V 0 C, 1.62 V 0 C, 1.98 V 70 C and 1.62 V 70 C. A calibration keeps its guard step under a move as long as this figure changes by much less than one.

| Line | ss | fs | ff | sf | tt |
|---|---|---|---|---|---|
| switched-capacitor line | 0.61, 1.11, 0.57, 0.87 | 0.93, 1.50, 0.82, 1.12 | 1.23, 0.83, 1.13, 0.77 | 0.92, 0.85, 0.89, 0.74 | 0.87, 0.97, 0.83, 0.83 |
| replica, 16 N1 gates, 18 fF units | -1.79, -1.47, -1.96, -1.69 | | | | |
| replica, 8 N1 gates, 10 fF units | -1.16, -0.88, -1.26, -1.20 | | | | |
| replica, 4 N1 gates, 8 fF units | -0.39, -0.13, -0.51, -0.35 | -0.19, -0.21, -0.38, -0.45 | 0.25, -0.56, 0.05, -0.77 | -0.03, -0.25, -0.15, -0.55 | -0.11, -0.25, -0.25, -0.59 |

Over the four conditions the switched-capacitor line moves by 0.54 of a code at ss, 0.68 at fs, 0.46 at ff, 0.18 at sf and 0.14 at tt. The last replica moves by 0.38 at ss and 0.26 at fs, so it follows the slow-NMOS corners better, but by 1.02 at ff, 0.52 at sf and 0.48 at tt, because it slows more than the read when the supply falls where the NMOS is fast. A code calibrated at ff, 1.62 V, 70 C then has no guard step left at 1.98 V, 0 C. Its step is 0.13 ns at ff, 1.98 V, 70 C, and 0.70 ns at ss, 1.62 V, 0 C, and code 7 strobes 9.13 ns after the clock edge at ss, 1.62 V, 0 C, inside the windows of the bench. Code 0 still passes the calibration read at ss, sf and tt, and only just fails at ff, 1.98 V, 70 C, so the range needs a smaller fixed part. The part of the read that the replica does not hold (the control's RD to wordline lead, the decoder, the mux and the flop's setup) is the likely cause of the ff error. Starting the replica from EN instead, which rises about 1 ns before START as RD does in the core, was worse: with 8 N1 gates it gave 4.80, 0.29, 4.86 and 0.61 at ff, because at 1.98 V its WE copy has finished its ramp before the wordline opens, while at 1.62 V it has not. Not built into goa5t_delayline yet. It needs the delay, blbread and timing benches at every corner, the start-up bench, a power figure and a step budget against mismatch before it can replace the switched-capacitor line.

### A starved line biased from a replica of the read

A second design answered the twelve findings of the first review (design review, the review of the tracking bias) and was itself reviewed before it was built. Two inverter stages are starved on the falling edges that make STRB by lvt feet (nfet_01v8_lvt 4.0/0.15 um), mirrored 2:1 from one bias branch that copies the read of 0 at DC: two pfet_01v8 in series at 0.35 of MPW's width and MPW's length, a diode copy of N1, a copy of N3 gated by EN, and a diode copy of MEVAL that holds VB on a 10 um2 MIM capacitor between reads. Unit loads of 1 um2 MIM sit behind one transmission gate each, because one gate per bit in front of 2 or 4 units made code 4 faster than code 3. With EN low nothing conducts.

In scratch decks (the drift bench cut to its dummy and calibration reads, eight copies of the line, every process at the four conditions of the table above, MPW at 1.2/0.5 um, schematic columns of commit 350d3f8; the decks are not kept in the project), the calibration read moved by 0.08 (tt), 0.37 (ss), 0.43 (ff), 0.24 (sf) and 0.48 (fs) of a code over the four conditions, against 0.14, 0.54, 0.46, 0.18 and 0.68 for the switched-capacitor line, and the supply pin drew at most 0.24 nA with EN low. With MPW at 1.5/0.5 um in both the column and the replica, the move grew to 0.78 at ss and 1.24 at ff, because the wider MPW makes the read less dependent on the supply while the replica keeps its own dependence.

The review found four faults that must be mended before the line is built (design review, the review of the replica-biased line):
- the first read after reset or a long idle strobes 2 to 3 ns late or not at all, because VB starts from ground,
- codes 6 and 7 at ss, 0 C and 1.62 V do not strobe before START falls,
- the bias's own mismatch, about 24 % of the foot current at one sigma, takes the margins at ss and fs below zero at three sigma after a move,
- a part calibrated at ss and 1.98 V reaches about 8.2 ns of access at 1.62 V and 0 C.

The line was not built, and the column's MPW has since become 1.8/0.5 um, so the branch must be retuned before a third attempt.

### A dummy column in front of the coded steps

The third attempt times the strobe with a copy of the read itself instead of a bias. goa5t_delayline performs one read of 0 in every read access, on a dummy column:
- EN, which rises about 0.4 ns before RD in the core, drives a copy of MPW and of the WE pull-down, so the dummy WE starts its ramp a little ahead of the array's. It carries ten N1 gates at full channel and a MIM capacitor for two thirds of the WE wire.
- One cell holds 0 (Q tied low). Its N3 is gated by START, which rises with WLEN a decoder's delay before the array's wordline, and a small nfet clears its X while EN is low, as the X reset does in the array.
- The dummy BLB carries the drains of fifteen off N3, the clamp and a MIM capacitor for two thirds of the BLB wire, and drives a copy of the evaluate device, the precharge and the readout's mux.

When the dummy's mux output falls, the coded stage starts. It is a copy of WE charged through a pfet of MPW's size and length and loaded by N1-type gates of 12 um (weights 1, 2 and 4) behind transmission gates, and it is sensed through an N1 follower and an evaluate copy, so that it trips two thresholds up as the read does. Each step therefore follows the read's WE ramp rather than a gate delay. STRB is the NOR of the sense node and START inverted, so it falls with START. With EN low, WE, X, BLB and the stage sit at ground and BL and the sense node are precharged, so the line has no bias to start and no static current, and the first strobe after an idle is like any other.

The dummy carries two thirds of the column-mates' gates and wire so that it leads the array's read by a fraction of a step at 1.62 V, where the read waits on the WE ramp. At 1.98 V its lead comes from START, which reaches the dummy's N3 before WLEN reaches the array's wordline. Scratch decks (the drift bench cut to its dummy and calibration reads) showed the two other places for the code loads to fail. Loads on the dummy WE gave almost no step at 1.98 V for the low codes, because WE has finished its ramp before the wordline opens. Loads on the dummy BL gave steps far smaller than the read's spread. Those decks are not kept, so their figures are not given here.

In the CI run on a clean clone of commit 27d1c1b (2026-12-26, schematic, column 15 extracted in the core benches) the line gives:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Delay at code 0, from START (ns) | 1.014 | 2.652 | 0.633 | 1.533 | 0.777 |
| Smallest step (ns) | 0.217 | 0.540 | 0.139 | 0.300 | 0.159 |
| Current with EN low (nA) | 0.17 | 0.008 | 6.8 | 1.4 | 0.16 |
| drift: first passing code at 1.98 V 0 C, 1.62 V 0 C, 1.98 V 70 C, 1.62 V 70 C | 1, 1, 1, 1 | 1, 0, 1, 0 | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| march: calibrated code, t_access_ns | 3, 3.54 | 2, 6.48 | 3, 2.36 | 3, 4.63 | 2, 2.58 |

The delay bench runs at each corner's own supply and temperature, and the drift bench at 1.98 V and 1.62 V, 0 C and 70 C (the four figures in that order). Every direction of the drift bench reads every bit right at every corner. The first passing code stays put over supply and temperature at tt, ff, sf and fs. At ss it is one lower at 1.62 V, where the dummy lags the array's read a little, so a code calibrated at 1.62 V keeps less than a step at 1.98 V. The guard_margin row over samples 1 to 8 is met at ss (0.222 to 0.545 ns, guard step 0.602 to 0.744 ns against read spreads of 0.176 to 0.380 ns) and at fs (0.098 to 0.165 ns, guard step 0.229 to 0.254 ns against 0.086 to 0.131 ns). The access at ss fell from 6.71 to 6.48 ns.

The line costs power. In the power bench at tt the delay line draws 11.4 uA and the readout 6.3 uA (17.7 uA together, against 10.5 uA for both with the switched-capacitor line), mostly the dummy's WE and BLB and the coded stage's loads, and the active row rose from 304.45 to 311.71 uA. Standby at ff rose from 0.925 to 0.931 uA. A copy of the write pull-up MPS on the dummy WE leaked 54 nA at ff with EN low and was left out. The drift bench took 37 minutes of CPU for its five corners (`signoff sim signoff/goa5t.toml drift --corner tt,ss,ff,sf,fs -j 5`, with a coded stage of twice the present width, user time), against about 14 minutes before, because it holds eight copies of the line and its wordlines now pass through decoder gates.

Still open are the drift bench with mismatch samples, where the eight lines, one per code, would each draw their own dummy unlike the macro's one line, and guard_margin after a move between the supplies. Neither is built.

## Wordline off too close to the end of RD or WR at fast corners

The timing bench at all five corners (`signoff sim signoff/goa5t.toml timing --corner sf,fs,ff,tt`, schematic) gave a wordline-off margin of 0.254 ns at ff and 0.282 ns at fs, against the 0.3 ns that every hard ordering of the cycle must keep (design review, finding R7). The margin came from one clkdlybuf4s25_1 after the wordline replica in goa5t_ctrl, whose delay shrinks with the fast NMOS and the high supply. It is now a clkdlybuf4s50_1, which adds a little under 0.2 ns to the end of every access.

## One guard step against mismatch at ss

Calibration times only the eight bits of word 31, and the guard step must cover every slower bit. blbread was run over 40 fixed-seed mismatch samples at ss and fs (a scratch row on `blbread.t_bl_ns` with `samples = 40`, schematic). The read time from WL to BL had a mean of 2.20 ns and a sigma of 0.21 ns at ss, and a mean of 0.47 ns and a sigma of 0.06 ns at fs. The mean under mismatch at ss lies 0.33 ns above the run without mismatch (1.87 ns), and the cause of that shift has not been looked into.

With the first passing code just at the slowest bit of word 31, the guard step alone separates the strobe from that bit, which is 0.64 ns (3.0 sigma) at ss. The slowest of 256 bits sits about 2.9 sigma above the mean in a typical macro and the slowest of eight about 1.4 sigma, so a typical macro has 1.5 sigma to spare. In the worst 1% of macros the gap grows to about 3.8 sigma, which the step does not cover. At fs the step is 4.8 sigma and covers it. The mismatch read bench below replaces this estimate with the macro itself.

The same runs showed that the wordline replica in goa5t_ctrl was loaded with 35 fF, sized for the minimum N3 of the first cell. The cell's N3 is now 2 um wide and its gate takes 2.5 fF (a scratch ngspice run at tt), so the replica now carries sixteen such gates as one 16-finger nfet_01v8_lvt, which follows the process corner, plus 10 fF of wire. The ctrl bench's wordline load was stale in the same way and now uses the cell's N3. After both changes the timing bench gives margins of at least 0.347 ns (clamp), 0.405 ns (wordline off) and 0.778 ns (X reset after WE) over the five corners, and the longest cycle ends 12.81 ns after the clock edge at ss. The timing bench at ff, 1.98 V and 0 C gives 0.335 ns, 0.386 ns and 0.767 ns.

### The mismatch read bench

The estimate above comes from one read path over 40 samples of an earlier cell. The mismatch read bench (benches/mismatch_read.sp, row guard_margin) times the whole macro in each sample. It holds 256 read paths, each one bit with its own BLB, WE and BL, and takes the eight paths of word 31 through goa5t_readout. Read B reads a 0 from all 256 paths at once against fifteen column-mates at 1, the slow content. Read A then reads row 15 alone with word 31's column-mates still at 1, the content that the calibration sets before its trial reads (section on the calibration content below), and the one goa5t_delayline of the deck is strobed code by code as the calibration does, until the code in use is timed. Both reads are timed from the control's wordline enable (ACCESS), which also starts the strobe. The deck's opening comment says what stands for what. The figures per sample are:

| Figure | Meaning |
|---|---|
| read_spread_ns | slowest BL of the 256 paths in read B less the slowest of word 31's eight in read A |
| content_shift_ns | slowest BL of word 31 in read B less its slowest in read A |
| first_code, code_in_use | first code whose strobe comes at or after word 31's slowest capture input in read A, and the code one above it (at most 7) |
| guard_step_ns | delay of the code in use less that of the first code |
| guard_margin_ns | guard_step_ns less read_spread_ns (row guard_margin, at least 0 at ss and fs in every sample) |
| read_mean_ns, read_sigma_ns | mean and sigma of the 256 WL-to-BL times of read B |

A setup time of the capture flop is not counted in the choice of the first code. CI runs the row over samples 1 to 8 at ss and fs (signoff/goa5t.toml), and `make mismatch-read` runs the same bench over 40 samples (row guard_margin_long in benches/mismatch_read.toml).

#### Memory and CPU time

Every kit transistor is a subcircuit whose model card is rebuilt for each instance, because the card depends on the instance's width and on its own mismatch draw. Memory therefore grows with the number of transistors, by about 0.8 MB each, with mismatch on or off (scratch decks of 100 and 400 nfet_01v8 at ss under signoff's settings, 98 and 335 MB). The bench of commit 350d3f8 held about 6600 transistors, 16 in each path, and took 4.3 GB and 91 s of CPU per sample at ss (`signoff sim benches/mismatch_read.toml mismatch_read --corner ss --samples 2 -j 1`, 172 s of user time for two samples). The present bench keeps as kit devices what carries the read of a 0 and what acts between reads: the cell's P2, N1 and N3, the column's MPW, MNA, MNB, MCLAMP, MPCH and MEVAL at the column's sizes and junction areas, and one N1 of fifteen times the cell's width for the column-mates, whose gate load on WE follows their content. MNA's gate is tied to the supply, where WRITE1B sits in a read. Every other device that is off in the read is a capacitor holding its charge over the read's swing of 0.8 V (BLB rising, WE rising, BL falling), measured at ss in a scratch deck that ramps the device's terminal with the others at their read bias:

| Device | Node | Capacitor |
|---|---|---|
| P1 (gate) | QB | 2.66 fF |
| N2 | X | 1.16 fF |
| fifteen N3 of the mates | BLB | 29.2 fF |
| MPS | WE | 0.94 fF |
| mux2_1 input (rows 0 to 14) | BL | 0.85 fF |

One lumped inverter drives RDB for all paths, and one each drives RD and PCH_B, with the wire of 32 half rows. The bench holds about 3300 transistors, and tests/check_read_path.tcl checks the copied sizes, the sizes at which each capacitor was measured, the capacitors' values, and that no ideal switch or behavioural source is left in the deck.

Commit c67c26a had ideal switches (`sw`, 1 kOhm on) in place of the clamp, the WE pull-down and the precharge, with capacitors for their charge while off (3.5 fF of clamp on BLB, 4.65 fF of MPS, MNA and MNB on WE, 0.52 fF of MPCH on BL) and for their gates (7.3 fF a path on RDB, 1.08 fF on PCH_B). The specification allows no ideal switch in the IP's blocks, so commit 906d926 put the kit devices back and dropped those capacitors. The same scratch deck gives 3.47 fF for the clamp, 29.15 fF for the mates' N3, 4.65 fF for MPS, MNA and MNB together and 0.52 fF for MPCH over the 0.8 V swing, so the old values came from the same method. The kit devices cost memory and CPU: a sample now takes 2.15 GB (maximum resident set size) and 59 s of CPU at ss, against 1.34 GB and 37 s with the switches (`signoff sim -j 1 signoff/goa5t.toml mismatch_read --corner ss --samples 2`, commit 906d926, 119 s of user and system time for two samples).

Without mismatch the kit devices read a little sooner than the switches (`signoff sim -j 2 signoff/goa5t.toml mismatch_read --corner ss,fs --samples 0`, commits c67c26a and 906d926, schematic):

| Figure | ss, switches | ss, kit devices | fs, switches | fs, kit devices |
|---|---|---|---|---|
| read_mean_ns | 3.008 | 2.953 (-1.9 %) | 1.068 | 1.052 (-1.4 %) |
| content_shift_ns | 0.879 | 0.850 (-3.2 %) | 0.284 | 0.264 (-7.1 %) |
| read_spread_ns | 0.920 | 0.890 (-3.2 %) | 0.334 | 0.318 (-4.8 %) |
| guard_step_ns (first code 3) | 0.646 | 0.646 | 0.307 | 0.307 |
| guard_margin_ns | -0.274 | -0.244 | -0.027 | -0.011 |

The move comes from the WE pull-down alone. Its share of the 4.65 fF (3.71 fF for MNA and MNB) holds their charge over the first 0.8 V of WE, but MNA's channel empties as WE rises towards the supply less its threshold, so over the whole rise they hold only 2.34 fF. WE then rises sooner, most of all against mates at 1, where it climbs longest. A scratch copy of the switch deck with only MNA and MNB as kit devices gave a mean of 2.953 ns and a content shift of 0.847 ns at ss, within 0.4 % of the present bench. The strobe, whose delay line carries no switch, is unchanged.

The switch version was also held against the full structure of commit 350d3f8 (scratch copies of that deck, `signoff sim --samples 0`). Without mismatch at ss, read B's mean WL-to-BL time was 3.008 ns against 2.989 ns there (2.953 ns in the present bench), and read A gave the same first code (3) and guard step (0.646 ns) as that structure with every mate at 0. Under mismatch, the sigma of the 256 reads at ss in samples 1 and 2 was 0.104 and 0.111 ns with the switches, 0.108 and 0.110 ns for the full structure (whose devices draw other values) and 0.102 and 0.100 ns in the present bench. The spread within read B (read_spread_ns less content_shift_ns) was 0.157 and 0.282 ns with the switches, 0.196 and 0.214 ns for the full structure and 0.116 and 0.225 ns in the present bench.

#### Results

The CI row over samples 1 to 8 was run on the present bench with `signoff sim signoff/goa5t.toml mismatch_read --corner ss,fs --samples 8 -j 2` at commit 906d926, schematic. It took 1018 s of CPU (user and system, /usr/bin/time around the command), 64 s a sample, and at most 2.15 GB for one run. Every sample misses the row at both corners, because the content shift is larger than the guard step (section below).

| Corner | First code | Guard step (ns) | Read spread (ns) | Content shift (ns) | Guard margin (ns) | Sigma of the macro's reads (ns) | Mean WL to BL (ns) |
|---|---|---|---|---|---|---|---|
| ss | 3 in all 8 | 0.592 to 0.695 | 0.964 to 1.376 | 0.868 to 0.957 | -0.751 to -0.305 | 0.098 to 0.112 | 2.918 to 2.951 |
| fs | 2 in 1, 3 in 7 | 0.288 to 0.311 | 0.334 to 0.433 | 0.274 to 0.294 | -0.138 to -0.023 | 0.026 to 0.031 | 1.039 to 1.055 |

Those runs read word 31 in read A against mates at 0. With the calibration's fill of ones and MPW at 1.8/0.5 um (section on the calibration content below), read A reads against mates at 1, and the same command at commit 74aaf90 (schematic, 992 s of CPU for the 16 samples) gives:

| Corner | First code | Guard step (ns) | Read spread (ns) | Content shift (ns) | Guard margin (ns) | Sigma of the macro's reads (ns) | Mean WL to BL (ns) |
|---|---|---|---|---|---|---|---|
| ss | 3 in all 8 | 0.592 to 0.697 | 0.083 to 0.422 | 0.056 to 0.063 | 0.204 to 0.577 | 0.069 to 0.080 | 1.899 to 1.931 |
| fs | 2 in all 8 | 0.293 to 0.303 | 0.062 to 0.140 | 0.017 to 0.022 | 0.159 to 0.231 | 0.019 to 0.024 | 0.655 to 0.673 |

The row is met in every sample. The content shift left is the difference between row 15 read alone and row 15 read beside the other fifteen rows.

The worst margin at ss of the earlier runs comes from sample 5, where one path (row 4, path 8) reads in 3.46 ns from its wordline against 3.25 ns for the next slowest of the 256. The samples draw other values than those of commit c67c26a, because the kit devices added to every path take their own draws. Why that one path is so much slower has not been looked into.

The 40-sample record (row guard_margin_long) was rerun with the calibration's fill and MPW at 1.8/0.5 um at commit 74aaf90 (`signoff sim -j 3 benches/mismatch_read.toml mismatch_read --corner ss,fs --samples 40`, the same bench and samples as `make mismatch-read`, schematic, 2026-12-26). Every one of the 80 samples meets the row. It took 5319 s of CPU (user and system), 66 s a sample, beside CI's first minutes and two marches on the eight cores.

| Corner | First code | Guard step (ns) | Read spread (ns) | Content shift (ns) | Guard margin (ns) | Sigma of the macro's reads (ns) | Mean WL to BL (ns) |
|---|---|---|---|---|---|---|---|
| ss | 3 in all 40 | 0.554 to 0.730 | 0.064 to 0.422 | 0.053 to 0.064 | 0.204 to 0.605 | 0.069 to 0.085 | 1.897 to 1.964 |
| fs | 2 in all 40 | 0.281 to 0.325 | 0.059 to 0.140 | 0.017 to 0.023 | 0.159 to 0.239 | 0.019 to 0.025 | 0.652 to 0.682 |

The earlier record, with the ideal switches and word 31 read against mates at 0 at commit c67c26a, gave a guard margin of -0.623 to -0.321 ns at ss and -0.118 to -0.058 ns at fs, with a content shift of 0.894 to 1.003 ns at ss against a guard step of 0.563 to 0.751 ns, and took 2991 s of CPU for 80 samples (`signoff sim -j 2 benches/mismatch_read.toml mismatch_read --corner ss --samples 40`, then fs, schematic). At 64 s a sample a rerun would take about 85 minutes of CPU.

## Calibration content hides the slow read

The calibration reads word 31 after the march has written 0 to every cell, so each of its bits reads against fifteen column-mates at 0, while a bit that holds 0 among fifteen ones reads later. In the mismatch read bench without mismatch, word 31 reads 0.850 ns later against mates at 1 than against mates at 0 at ss, and 0.264 ns later at fs, against guard steps of 0.646 and 0.307 ns (`signoff sim -j 2 signoff/goa5t.toml mismatch_read --corner ss,fs --samples 0`, commit 906d926, schematic). Scratch copies of the full structure of commit 350d3f8, with every mate at 1 and then at 0, gave 0.946 ns at ss, so the shift does not come from the capacitors that stand for the off devices. The guard margin is then negative even without mismatch: -0.244 ns at ss and -0.011 ns at fs.

The cause is WE. The weak MPW (1.2/0.5 um) raises it through 25 fF of wiring and fifteen N1 gates. Mates at 1 hold QB and X at ground, so their N1 channels are full (about 38 fF from their size), while mates at 0 let X follow WE, so their gates take less charge. The hammer bench's missed read of 0 at ss had the same cause.

Both remedies are now built. MPW is 1.8/0.5 um (section on the read of 0 late at ss), and goa5t_cal first writes ones to the fifteen words that share word 31's columns (words 1, 3, ..., 29), because the array's content at start-up is unknown and ones make the read of 0 slowest. The calibration then takes 15 more cycles, and the march rewrites those words with zeros before its sweep of every word. The logic bench holds the fill with a case (tests/cases/content.case) whose core stand-in needs one code more for a word whose column-mates all hold ones: it calibrates to code 4 with the fill and to code 3 without it. With both remedies the mismatch read bench meets guard_margin in every sample (section on the mismatch read bench),.


## March logic not loaded

The first five march runs printed `./cosim5127: Unable to open input file` and ran the core with no sequencer behind it. signoff links the compiled logic into each run folder and points d_cosim at that link, but the deck changed ngspice's directory to the project's root before the transient, so the link was looked for in the wrong place. The run at ss then hung in the Icarus shim with both threads waiting. The deck no longer changes directory. A run that cannot load its logic prints no `bits_ok`, so the march rows fail rather than pass.

## Held-clock bench read back the wrong words

The first run of the held-clock bench (design review R3) at tt read back 104 of 128 bits. The cells themselves held their data through the 10 us high phase: every cell of column 1 sat within 0.3 V of its rail before, during and after it. The words that read wrong changed from run to run when only the length of the held phase or the saved nodes changed, and a run with the held phase cut to 28 ns still misread three words (22 bits). The cause was the time step, not the circuit. To cross 10 us in reasonable time the bench lets the step grow to 5 ns, and with ngspice's default truncation control (trtol = 7) the steps stayed at 0.4 to 0.5 ns across STRB, a pulse about 1 ns wide with 50 ps edges. STRB was then computed as a runt, or rang to 2.0 V, and the capture flops took or lost data at random. The timing bench, with steps of at most 50 ps, read a 1 and a 0 correctly at code 7 (a scratch copy of its tt run with CODE forced to 7).

Scratch runs of the bench with the held phase cut to 28 ns, at tt (run folders outside the project, schematic):

| Step control | Bits read back right | CPU (s) |
|---|---|---|
| steps up to 5 ns, trtol 7 | 106 of 128 | not timed |
| steps up to 0.5 ns, trtol 7 | 120 of 128 (word 1 read as 0x00) | 523 |
| steps up to 5 ns, Gear integration | 120 of 128 | 726 |
| steps up to 5 ns, trtol 1 (kept) | 128 of 128 | 1031 |

The bench now runs with trtol = 1, which keeps the steps small wherever a node moves quickly and still lets them grow while the clock is held. The march runs with the default trtol and steps of up to 0.5 ns; it has read every bit right at every corner, but its access time is interpolated between steps of that size, and its capture flops are resolved no better than in the second row above. Running the march at trtol = 1 would make it about twice as slow (next section), so it is left as it is and this limit is stated here.

## Held-clock bench stuck on its operating point at sf

In the CI run on a clean clone of commit 2ecd9f6 (2026-12-25, cut off by a restart of the machine before its end) the held-clock bench finished at tt, ss, ff and fs (128 of 128 bits each) but was still running at sf after 65 minutes of CPU, and an earlier `signoff sim` at sf was stopped after 32 minutes. Its log showed the operating point failing: under KLU, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point. Scratch copies of the sf deck cut to 20 ns (2026-12-25, schematic, run with the initialisation file that `signoff sim` writes) separated the cause: with KLU the same fallbacks started again; with SPARSE, dynamic gmin stepping found the operating point and the 20 ns ran in 17 s; with KLU and a nodeset on every cell (Q low, QB high) it ran in 44 s. The operating point of a core with 256 undriven storage node pairs is a numerical problem for KLU at this corner, not a fault of the circuit. In the final CI run (commit c4ffb89) the march and standby benches, which use KLU, found theirs at sf by dynamic gmin stepping; the standby bench had needed the transient fallback at sf in the sign-off run (next section), so KLU's operating point at sf is fragile in those benches too, and only the held-clock bench has been moved off KLU. The bench now uses SPARSE, which costs about 1.6 times the CPU of KLU in the transient, and keeps the core free of nodesets. With SPARSE, `signoff sim` at sf read back 128 of 128 bits, and the final CI run on a clean clone of 2026-12-25 (commit c4ffb89) read back 128 of 128 at every corner, each corner taking 19 to 21 minutes of wall time.
 The bench has since been rebuilt to start from a set content (benches/core_ic_word1.inc: word 1 holds 0xFF and every other word 0x00), so its 16 write cycles are gone, and it is back on KLU with bypass and steps of up to 20 ns while the clock is held. Its operating point is then constrained at every cell. At tt it read back 128 of 128 bits in 402 s of CPU (`signoff sim signoff/goa5t.toml clockheld --corner tt`, commit 55f2fa9).

## Low nodes rise in standby at sf

The whole sign-off run of 2026-12-25 (schematic) gave a smallest split between the storage nodes of 69.2 % of the supply in the standby bench at sf, 1.62 V and 70 C, against the project's own floor of 80 %. Q sat at the supply, and QB of the cells holding 0 was at 0.50 V in row 0, 0.44 V in row 2 and 0.30 V in row 4. The leakage bench at sf and 70 C, with the low node held at 10 % of the supply and X free, gives a pull-down to pull-up ratio of 46.7, which should keep the node near ground. Two scratch reruns of the very same deck at sf (copied from that run's folder) disagreed with it and with each other: one saving only a few nodes gave QB = 0.023 V for the row-0 cell, with WE, WEB, BLB and the wordline at ground and X within 25 mV of ground; the identical deck gave a smallest split of 83.1 % and 98.6 % for that cell. So the figure came from the time steps, as in the held-clock bench, not from the cell: the bench crossed 32 write cycles with steps of up to 0.5 ns and the default trtol of 7, and the operating point at sf needed the transient fallback after gmin and source stepping failed. The standby bench now runs with trtol = 1, and in the CI runs on a clean clone of commits 2ecd9f6 and c4ffb89 (2026-12-25) its smallest split was 103.3 % (ff) and 104.0 % at sf, with every split above 100 % because the low nodes sit below ground. Why two runs of one deck differ has not been found.
 The bench has since been rebuilt. It no longer writes the checkerboard through 32 cycles and measures while the low nodes relax from below ground. It sets the checkerboard on every cell with a `.ic` (benches/core_ic_checker.inc), clocks three idle edges to settle the input flops, and stops the clock, with gmin at 1e-15 S.

## Standby current rang under the trapezoidal rule

With the clock stopped after 65 ns and the step allowed to grow to 50 ns, the standby bench gave a change of 71 % at ss and 1.3 % at fs between the two halves of its last microsecond (row standby_settled, at most 1 %, CI run on a clean clone of commit 380019e, schematic). The supply current written out from a copy of the deck at ss (2026-12-25, schematic) alternated between +0.9 uA and -0.9 uA from one time point to the next, and the 0.41 nA that the bench printed was the small difference of those swings. That is the trapezoidal rule ringing on the capacitor currents once the steps grow, not a current of the circuit. With Gear integration the same copy gave a smooth current, 3.9 nA at 63 ns falling to 0.28 nA at 2 us, so the core was also still relaxing.

The bench now integrates with Gear, lets the step grow to 1 ms, and runs for 10 ms (`settle`). It takes the standby current over the last 45 % of the run and prints its change from the 45 % before. At ss the current is flat at 0.151 nA from about 20 us on. The bench also prints the current of each of the core's supply pins (columns with their cells, decoder, and the control, delay line and readout together), which adds up to the total. Run with `signoff sim signoff/goa5t.toml standby` at each corner on 2026-12-25 (schematic, this commit):

| Corner | Standby current (uA) | Change (%) | Columns, decoder, rest (uA) | Smallest split (%) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.00769 | 0.028 | 0.00726, 0.00010, 0.00034 | 98.49 | 78 |
| ss | 0.000151 | 0.051 | 0.000041, 0.000019, 0.000091 | 99.52 | 39 |
| ff | 0.925 | 0.00005 | 0.919, 0.0016, 0.0044 | 98.68 | 115 for ff and fs |
| fs | 0.00998 | 0.0026 | 0.00874, 0.00027, 0.00097 | 98.27 | |
| sf | 0.0312 | 0.0002 | 0.0288, 0.00038, 0.0020 | 98.50 | 76 |

## The march costs more than its CPU budget

The design review asks for the whole-core march to fit 20 minutes of CPU at one corner on one thread (finding R9), and a later review set 45 minutes at tt as the target. Neither is met. An earlier version of this note took 176 s of set-up from a cut run and scaled the rest to 61 minutes. That set-up figure was wrong: ngspice's own accounting (`rusage all`) of scratch cuts of the march, which are not kept as runs of the project, put most of the set-up in the expansion of the kit's model subcircuits, a few percent of the whole march, and the transient is the rest. The cost sits in the active cycles, at several Newton iterations a time point, most of each in device evaluation. ngspice lowers trtol to 1 by itself when XSPICE devices are in the deck ("Reducing trtol to 1 for xspice 'A' devices"), so the march has always run at trtol 1.

The march was rebuilt to cut what tests nothing (benches/goa5t_march.sv):
- every cell starts at 0 from a `.ic` on every Q and QB (benches/core_ic_zero.inc, written by benches/gen_core_ic.tcl), because the operating point had left 72 of 256 cells at tt with Q near QB and had decided the content at sf. All zeros is the hardest start for the calibration, because column-mates holding 0 lift BLB through their off N3 while word 31 is read, so word 31 passes at its earliest code,
- the checkerboard starts as soon as CAL_DONE rises, with no padding to a fixed cycle,
- a sweep step switches the override code together with a read that follows a write, so the code reaches the delay line during the write and no idle cycle is needed, and two idle cycles remain only where a result must be judged before the next step,
- the step may grow to 2 ns between edges, and `bypass` skips the devices that do not move.

This brings the march at tt from about 320 cycles (104 of them idle) to 225 (6 idle). Writes before the sweep reads are kept, because the calibration writes before each trial read and the logic bench's decay case holds the march to the same rule. A march at tt with this pattern (commit 78e354c) took 66 minutes of CPU (`signoff sim signoff/goa5t.toml march --corner tt`, 2026-12-25, one thread, sampled every 20 s, with five to nine other simulations on the eight cores) and read 512 of 512 bits with code 3. In the earlier CI runs it took 85 to 98 minutes.

Three attempts to cut the cost per time point were measured on the first 55 cycles of the march at tt (reset, calibration, checkerboard writes and the reads of words 0 to 7), with `make march-step` at commit c5542ef (2026-12-25, schematic, first cell, CPU sampled every 20 s with other runs on the cores):

| Step control | CPU (min) | Calibrated code | t_access_ns |
|---|---|---|---|
| trtol 1 (forced), steps up to 2 ns, bypass | 14.8 | 3 | 3.439, 3.459 |
| the same with steps up to 50 ps (reference) | 18.8 | 2 | 3.016, 3.041 |
| `xtrtol=2` | 11.1 | 2 | 3.020, 3.059 |
| `xtrtol=7` | 6.4 | 3 | 3.517, 3.529 |

At tt the trial read of word 31 at code 1 sits within a few picoseconds of its strobe, so the calibrated code moves between 2 and 3 with any change of step control of the deck. At equal codes the settings agree within 0.6 % (code 2) and 2.3 % (code 3) in access time, and every read of the checkerboard is right in all of them, but no setting holds the calibrated code against the reference, so the march's step control is not shown to be converged in the sense that no read changes. The cut took 25 % less CPU than the reference, and the looser settings would save up to 57 %, which does not reach the 45-minute target either. At that commit the settings were kept, and the convergence of the calibration read at tt was listed as open.

The same cut was run again with the resized cell (commit dc67ca9, 2026-12-25, schematic, `signoff sim signoff/goa5t.toml march --corner tt --at cycles=55` with the settings below). The CPU times are user time from /usr/bin/time around one `signoff sim` each, and the two runs marked a and b ran side by side, so their times compare directly:

| Step control | CPU (s) | Calibrated code | t_access_ns |
|---|---|---|---|
| trtol 1 (forced), steps up to 2 ns, bypass | 1449 (b), 1393 | 2 | 3.0137, 3.0358 |
| the same with steps up to 100 ps (kept) | 997 (a), 869 | 2 | 3.0124, 3.0371 |
| the same with steps up to 50 ps (reference) | 1184 | 2 | 3.0143, 3.0407 |
| `xtrtol=2`, steps up to 2 ns | 1176 | 2 | 3.0338, 3.0515 |
| `xtrtol=2`, steps up to 50 ps | 793 | 2 | 3.0255, 3.0520 |

With the resized cell every setting calibrates to code 2, the same as the reference, and the kept setting's access times lie within 0.11 % of it. Steps of at most 100 ps took 31 % less CPU than steps of up to 2 ns in the side-by-side pair, so the march now runs with them. Why the longer steps cost more has not been looked into. The runs that were not side by side shared the cores with three to seven other simulations, so their times scatter by about 15 %.

In the CI run on a clean clone of commit 380019e (2026-12-25, resized cell), the march took 60 minutes of CPU at tt and 57 to 60 minutes at the other corners (sampled every 20 s), and every corner calibrated to code 2. That CI run took 3979 s of wall time and 482 minutes of CPU on eight cores, against 5204 s for the last CI run before this work. What remains is structural: a march whose sweeps read without rewriting (which the decay case forbids today), or a march split into decks that run in parallel, which cuts the wall time but not the CPU.

In the CI run on a clean clone of commit c2d8e31 (2026-12-25), with steps of at most 100 ps, column 15 extracted and the other columns carrying its wiring, the march took 66 minutes of CPU at tt and ss, 65 at ff, 64 at sf and 69 at fs (sampled every 20 s, with up to 13 simulations on the eight cores while both configurations ran), and every corner read 512 of 512 bits. So the heavier circuit took back what the shorter steps had saved on the lighter one, and the 45-minute target is still missed. That CI run took 4393 s of wall time and 561 minutes of CPU.

The pattern was then shortened again, and the step control loosened (benches/goa5t_march.sv and benches/march.sp, schematic, column 15 extracted):
- The sweep of every word at word 31's first passing code now comes straight after the calibration and the word 31 sweep, and reads the zeros that the bench's `.ic` set, so at that code only word 31 was rewritten. Later codes of that sweep still rewrite every word, and the checkerboard and its inverse follow. This saved 31 write cycles, about 14 % of the march. Since the calibration fills the words of half 1 with ones (section on the content of the calibration read), the sweep rewrites those sixteen words at its first code. The logic bench's core stand-in now starts at 0 like the bench, with a stuck bit already in place.
- ngspice lowers trtol to 1 for a deck with XSPICE devices, and `xtrtol` can raise it to 2.

Each run below is one whole march of commit 0c32ded (`signoff sim signoff/goa5t.toml march --corner C` with `--at xtrtol=2` or `--at maxstep=50p`, 2026-12-25). The five ran side by side with four to six other simulations on the eight cores, so the CPU times (user time from /usr/bin/time around each `signoff sim`) compare with each other, and are likely a few per cent above those of a quieter machine.

| Corner, step control | CPU (s) | Bits | Calibrated code | t_access_ns |
|---|---|---|---|---|
| tt, trtol 1, steps up to 100 ps (kept) | 3396 | 512 | 3 | 3.480, 3.501 |
| tt, trtol 2, steps up to 100 ps | 2500 | 512 | 3 | 3.504, 3.532 |
| tt, trtol 1, steps up to 50 ps (reference) | 3862 | 512 | 3 | 3.482, 3.508 |
| ss, trtol 2, steps up to 100 ps | 2590 | 512 | 4 | 6.681, 6.747 |
| ss, trtol 1, steps up to 50 ps (reference) | 3609 | 512 | 4 | 6.669, 6.704 |

Against the references, trtol 2 changes no read, no calibrated code and no calibration length, moves t_access_ns by at most 0.7 % at tt and 0.6 % at ss, and the smallest strobe peak by 0.2 % of the supply, and it takes 26 % less CPU than trtol 1 at tt (41.7 minutes). `make march-step` repeats these runs.

It was not kept. With the calibration's fill and MPW at 1.8/0.5 um, the first CI run with trtol 2 (a clean clone of commit 07bebaf, 2026-12-26) stopped the march at ss with "Timestep too small" at 625 ns, the clock edge of cycle 31 where the word 31 sweep starts, and cuts of the same march to 40 cycles (`signoff sim signoff/goa5t.toml march --corner ss --at cycles=40`, commit 397fbd6, which differs from 07bebaf only in the design notes and the pending list) stopped at the same point again. The same cuts with trtol 3, with trtol 2 and steps of up to 50 ps or 200 ps, and with trtol 1 ran through it. The CI run was stopped, and the march keeps trtol 1 with steps of up to 100 ps, the setting that every earlier CI run has taken through all five corners. Why the step collapses at that edge with trtol 2 has not been found.

The third attempt (commits d78c1c7 and 1667c10, benches/goa5t_march.sv and benches/march.sp, schematic, column 15 extracted, with the switched-capacitor delay line of that time) removed the word 31 sweep and loosened the step control again. The shorter sweep is kept. The looser step control is not (below).

The sequencer now judges the calibration's own trial reads. benches/goa5t_march_top.sv hands it the requests that goa5t_cal sends to the core, and each read of word 31 that follows a write of 0x00 is judged against Q two edges later, at the code that the read was performed at. Neither CAL_DONE nor the calibrated code enters the judgement, so the row cal_excess can still catch a calibration that picks a wrong code. Word 31's lowest passing code is the lowest judged code that reads 0x00, and a code that the trials did not judge is read by the bench itself, after a write, until word 31 passes. A working calibration leaves no such code below its first pass, so the sweep's eight write and read pairs and its two idle cycles are gone, and the march at tt takes 208 cycles instead of 226. The sweep of every word, the checkerboard and its inverse are unchanged. The logic case cal_skip makes the calibration skip code 2, so the bench reads word 31 there itself and finds it two steps below the calibrated code, and the marks of clean.case moved 18 edges earlier.

The collapse was then traced on the cut of 40 cycles at ss (`signoff sim signoff/goa5t.toml march --corner ss --at cycles=40 --at xtrtol=2`). It stopped at 625 ns on commit 3a97ade (363 s of CPU) and on commit d78c1c7 (466 s), because the first 31 cycles are the same in both. Scratch copies of that deck that save the clock source and the buffered inputs showed the following:
- While idle, CLK, CE, WEN and A swing by about 0.1 mV from one time point to the next. This is the undamped mode of the trapezoidal rule on nodes whose time constants are far shorter than the 100 ps step, and trtol 2 lets it stand.
- The last accepted time point lies 2.9 fs before the corner of the clock source at 625 ns. The 100 ps steps that lead there start from a point that lies 2.9 fs before 615.5 ns.
- From that point no step converged down to ngspice's smallest step (1e-21 s), and ngspice named no node or device.
- With the smallest breakpoint spacing raised from 1e-20 s to 5 fs (`.options minbreak=5e-15`), which drops the clock's corner, the cut stopped at the same point. With the trapezoidal rule damped (`.options xmu=0.45`) it ran through, with the swing at CLK gone and the last point 3.9 ps before that corner. Without the start-up file that signoff gives ngspice it ran through as well.

The collapse therefore needs a time point within a few femtoseconds of the clock's corner, and any change of the step history moves it. Why no step converges from that point was not found. A copy stopped just before the edge, to change one option at a time, moved the time points itself and showed nothing.

With trtol 2 and xmu 0.45, each run below is one whole march of commit 1667c10 (`signoff sim signoff/goa5t.toml march --corner C`, and for the references `--at maxstep=50p --at xtrtol=0`, 2026-12-26). The references keep xmu 0.45. CPU is user and system time from /usr/bin/time around each `signoff sim`, with 9 to 11 simulations sharing the eight cores.

| Corner, step control | CPU (s) | Bits | Calibrated code | cal_cycles | cal_excess_steps | t_access_ns |
|---|---|---|---|---|---|---|
| tt, trtol 2, steps up to 100 ps (kept) | 2913 | 512 | 3 | 25 | 1 | 3.481, 3.499 |
| tt, trtol 1, steps up to 50 ps (reference) | 4444 | 512 | 3 | 25 | 1 | 3.469, 3.489 |
| ss, trtol 2, steps up to 100 ps (kept) | 2731 | 512 | 4 | 28 | 1 | 6.626, 6.682 |
| ss, trtol 1, steps up to 50 ps (reference) | 4012 | 512 | 4 | 28 | 1 | 6.645, 6.689 |

Against the references the kept setting changes no read and no judged code, keeps the calibrated code and the calibration's length, and moves t_access_ns by at most 0.35 % and the smallest strobe peak by 0.3 % of the supply. It took 34 % less CPU than the reference at tt and 32 % less at ss. At tt the march took 48.6 minutes, about a quarter less than the 65.8 minutes of the CI run of commit 42e3a7d (sampled every 20 s), so the 45-minute target is still missed by about 4 minutes on a loaded machine. The 18 cycles that the judged trials saved were not timed apart from the step control. With the kept setting, cuts to 100 cycles at sf and fs (`--at cycles=100`, through the calibration and the sweep of every word into the checkerboard, 1253 s and 1491 s) and to 40 cycles at ff (525 s) ran through without a collapse. They stop before the reads that time the access, so they print no t_access_ns. In the CI run on a clean clone of commit 27d1c1b (2026-12-26), with the shorter sweep, the dummy-column delay line and trtol 1, the march read 512 of 512 bits at every corner and took about 75 minutes of CPU at each corner (process times read while it ran, with three or four other marches sharing the eight cores for its first 40 minutes). The same marches run side by side with signoff sim before it took 67 minutes each on average (20169 s of user time for the five). That CI run took 4928 s of wall time and 605 minutes of CPU (user and system, /usr/bin/time around .ci/run).

Whole marches at ff, sf and fs were not run with trtol 2 and xmu 0.45. The dummy-column delay line landed with the shorter sweep (commit 7274005), and it was run through every corner only with trtol 1, so commit cd4ed3f set the march back to trtol 1 without damping. A march with trtol 2 and xmu 0.45 at all five corners on the dummy-column line is the next step.

## Step control of the whole-core benches

Every whole-core bench was run at tt with its own step control and again with steps of at most 50 ps (`make converge` runs the same pairs; the runs below were started one by one with `signoff sim` on 2026-12-25, schematic). The timing bench already runs with 50 ps steps.

| Bench, commit | Own step control | Result | With 50 ps steps | CPU, own and 50 ps |
|---|---|---|---|---|
| power, a7caafd | up to 2 ns, bypass | 228.15 uA | 227.05 uA (0.5 % apart) | not timed |
| standby, c1f3545 | Gear, up to 1 ms after the last edge, 10 ms | 0.0076883 uA | 0.0076717 uA over 2 us (0.2 % apart) | 78 s and 914 s |
| clockheld, 55f2fa9 | up to 20 ns, trtol 1, bypass | 128 bits, 100 % | 128 bits, 99.9999 % | 402 s and 5332 s |

The march is in the section before.

The shorter benches were then cut where their CPU went to something that no row reads. Each change was compared with a run of the same deck at the corner where the bench is tightest, against a reference whose steps are no longer than 50 ps or whose step control is the bench's own (runs of 2026-12-25 and 2026-12-26, column 15 extracted and the other columns with its wiring; user CPU from /usr/bin/time, with nine to twelve simulations sharing the eight cores, so times scatter by 20 % or more):

| Bench, corner, commit | Change | Reference | Figures, reference and changed | CPU, reference and changed |
|---|---|---|---|---|
| standby, ff, e3211f2 | SPARSE for the operating point at 1.98 V and 70 C | the same deck with KLU (350d3f8) | 0.92475 and 0.92437 uA (0.04 % apart), change 0.00003 and 0.00009 % (limit 1 %), smallest split 98.678 % in both | 940 s and 53 s |
| column, ss, 86d1556 | steps of at most 100 ps, trtol 1 | the default maximum step, 20 ps (350d3f8) | 34 of 34 reads, first passing code 4, calibrated code 5 in both, and every flop sample and strobe peak of the 34 reads on the same side of half the supply at all 8 codes (peaks within 3 mV) | 430 s and 97 s |
| hammer, ss and fs, 51b28c1 | steps of at most 100 ps, trtol 1, KLU, bypass | the default maximum step, 20 ps, and SPARSE | BL at each of the 64 samples on the same side of half the supply, within 12 mV at ss and 6 mV at fs, reads 0 and 32 at ss and 32 and 32 at fs in both | ss 129 s and 35 s, fs 144 s and 50 s |
| hammer_drawn, ss and fs, 51b28c1 | the same | the same | BL at each of the 64 samples on the same side of half the supply, within 7 mV at ss and 2 mV at fs, reads 0 and 32 at ss and 32 and 32 at fs in both | ss 161 s and 40 s, fs 172 s and 38 s |

The standby bench with KLU did not find its operating point at ff by plain Newton, spent about 10 minutes of CPU in dynamic gmin stepping before that failed, and found it by true gmin stepping after 15 minutes in all. A copy of the deck cut to 1 ns found it with SPARSE by plain Newton in 85 iterations. SPARSE for the whole deck was tried first. It took 47 to 155 s at the other corners, where KLU is faster, and at ss its operating point came from dynamic gmin stepping and moved the change of the standby current from 0.284 % to 0.078 %, which is more than 2 % of the 1 % limit. So the deck switches to SPARSE only at 1.98 V and 70 C (`option sparse` before `run`), and every other corner runs exactly as before. With the switch, `signoff sim signoff/goa5t.toml standby --corner tt,ss,ff,sf,fs -j 2` (commit e3211f2) gave the same figures at tt, ss, sf and fs as the unchanged deck and took 321 s of CPU for the five corners, against 1204 s before (940 s at ff, 264 s for the other four).

Without a maximum step ngspice takes the smaller of TSTEP and a fiftieth of the run, so the column bench ran at 20 ps throughout. At 100 ps with trtol 1, the setting of the drift bench, `signoff sim signoff/goa5t_column.toml column --corner tt,ss,ff,sf,fs -j 2` (commit 86d1556) read 34 of 34 at every corner and took 709 s of CPU for the five, against about 5.5 minutes a corner (1650 s) in the CI run of commit c2d8e31. The same deck at 100 ps with the default trtol of 7 took 78 s at ss and also read every code alike (strobe peaks within 10 mV), but it is not used, because that trtol let the held-clock bench take runt strobes.

Both hammer benches had no maximum step either, so they too ran at 20 ps. With steps of at most 100 ps, trtol 1, KLU and bypass, `signoff sim signoff/goa5t.toml hammer --corner tt,ss,ff,sf,fs -j 1` and the same for hammer_drawn (commit 51b28c1) read as before: 32 ones at every corner, 32 zeros at tt, ff, sf and fs, and no zero at ss, where BL still sits at 1.42 to 1.67 V when it is sampled. The five corners took 228 s of CPU for hammer and 222 s for hammer_drawn, against 1.4 to 2.0 minutes a corner each in the CI run of commit c2d8e31.

The CPU time of each changed bench, one ngspice thread, is given below. Before is the CI run of commit c2d8e31 (sampled every 20 s), except where a run of this work is named. After is from the `signoff sim` runs above, sampled every 5 s.

| Bench | Before (s), tt, ss, ff, sf, fs | After (s), tt, ss, ff, sf, fs |
|---|---|---|
| standby | 96, 42, 940 (`signoff sim`, commit 350d3f8), 90, 84 | 76, 36, 53, 79, 75 |
| column | about 330 each, 430 at ss (`signoff sim`, commit 350d3f8) | 128, 134, 163, 131, 138 |
| hammer | 84 to 120, 118 at fs (`signoff sim`, commit 350d3f8) | 42, 48, 37, 37, 55 |
| hammer_drawn | 84 to 120, 191 at fs (`signoff sim`, commit 350d3f8) | 39, 42, 36, 36, 50 |

The held-clock bench was not changed. At ss (`signoff sim signoff/goa5t.toml clockheld --corner ss`, commit 350d3f8) it took 564 s of CPU. ngspice's own accounting of scratch copies of that deck shows where. Up to 90 ns (the two idle edges and the read of word 1) it takes 663 time points and 3306 Newton iterations, 167 of the points rejected. The next 2 us of the held phase add only 285 time points but 13,000 iterations, about 45 a point, so at that rate the 10 us of held clock cost more than the 19 active cycles together. Neither a smaller maximum step (2 ns: 974 points at about 9 iterations each, 11,949 iterations for the whole cut against 16,301, but 107 s of CPU against 87 s), nor turning bypass off (372 s for the same cut), nor Gear (142 s) brought the iterations down, and raising itl4 to 40 left their count exactly as it was. Which nodes converge so slowly while the clock is held has not been found.

## Timing bench's operating point at tt

In the CI run on a clean clone of commit 42e3a7d, with MPW at 1.8/0.5 um, the timing bench's operating point at tt failed plain Newton, dynamic and true gmin stepping with KLU and was found by source stepping, so the bench took 18.4 minutes of CPU at tt against 1.7 to 2.4 at the other corners, and its rows were met. With SPARSE for the whole run (a scratch copy of benches/timing.sp with `option sparse` before `run`, `signoff sim signoff/goa5t.toml timing --corner tt` and `--corner ss`, 2026-12-26, schematic) the bench took 209 s at tt and 221 s at ss, and gave the same smallest clamp margins as the CI run (0.434 ns at tt and 0.734 ns at ss). The change is not in the deck yet, because the other rows and corners were not compared.

## Worst-of picks fed by a failed measure

The idle-row picks of the disturb bench, the low-node picks of the hammer bench and the held-read pick of the held-clock bench each folded a fresh `meas` or `let` result into a running maximum or minimum. In ngspice a failed `meas` or `let` leaves the vector with its old value, so a missing node or a time outside the run would have repeated the previous cell's figure and still printed a plausible worst. signoff voids such a run when the failed name is used again, but the project's own checks did not. The picks now go through one control script, benches/worst.ctl, which drops its input and its result before each fold, so a missing value leaves the worst undefined and its figure unprinted. The decks drop their measured values after each fold for the same reason. The march access measurement (benches/march_access.ctl) and the delay steps (benches/delay_steps.inc) moved into their own files, so the tests in tests/cases/ run the very same lines. Note that ngspice's `a > b ? a : b` does not give the larger value, and that `c` and `e` are predefined constants, so neither is used in the picks.

## Wire loads of the drawn column against the estimates

The drawn column (layout/goa5t_column.tcl, `make layout`) is 69.84 um tall for its 16 cells, because the cell is 4.365 um high and 3.12 um wide, so its vertical lines are about 75 % longer than the 40 um that goa5t_colwire assumes. Extraction with `signoff extract signoff/goa5t_column.toml goa5t_column` (Magic, capacitance only, 2026-12-25) gives these wiring capacitances:

| Net | goa5t_colwire estimate | Extracted wiring |
|---|---|---|
| BLB | 6 fF | 15.1 fF |
| WE | 6 fF | 20.2 fF |
| WEB | 6 fF | 20.7 fF |
| WL, one column | 0.6 fF | 0.83 to 0.91 fF |
| BL, inside the column | 2 fF (run to the readout) | 1.4 fF |

In the first drawing, BLB ran on metal2 between WE and WEB at 0.325 um spacing, and 12.3 of its 19.4 fF were coupling to those two lines. WE rises during every read while BLB floats, so that coupling also lifted BLB in a read of 1. BLB now runs alone on metal3, and WE and WEB sit 0.8 um either side of it on metal2, which leaves 2.9 fF of coupling. The junctions move the other way: the BLB contact of N3 is shared by two mirrored rows, so each N3 source has 0.28 um2 and 2.28 um against 0.58 um2 and 4.58 um in the schematic, and the shared X diffusion of N1 and N2 gives each 0.14 um2 and 1.28 um against 0.29 um2 and 2.58 um. The sign-off LVS does not compare junction areas, so these extracted values are the ones simulated. The storage nodes carry 0.90 fF (Q) and 1.09 fF (QB) of wiring, because QB's route to the gate of P1 is on metal1 across the P row while Q's is on local interconnect.

With the resized cell (P1 and P2 3.0/0.29 um, N1 and N2 1.5/0.2 um, N3 3.0/0.15 um) the cell is 6.865 um high and the 16 rows are 109.84 um tall. With its periphery the drawn column measures 6.77 um by 127.09 um, or 860.4 um2, and its extraction carries 146.4 fF of wiring in all (`signoff run signoff/goa5t_column.toml --only drawn`, drawn and extracted layout, commit 846cbb0). The table above comes from the 4.365 um cell. Extracted again net by net with the 4 um clamp (`signoff extract signoff/goa5t_column.toml goa5t_column`, commit 5b175f8), BLB carries 21.2 fF, WE 25.0 fF, WEB 25.1 fF, BL 1.4 fF and each wordline 0.96 to 1.0 fF of wiring, 146.6 fF in all, while goa5t_colwire gives the schematic columns 7.6 fF on each vertical line and 0.7 fF on each wordline.

The wider MPW (1.2/0.5 um) first put its gate pad, on RDB, onto the VDD run that passed below it, and LVS found RDB shorted to VDD. The VDD run now crosses MPW's channel just above that pad, with the WE run above it. MPS stays where it was, so the periphery did not grow. The layout script's Magic DRC is also clean with MPW set to 0.6 and to 1.5 um in the size table, although LVS was run at 1.2 um only.

## Drawn column misses its read of 0 at ss

The first column bench (benches/column.sp, extracted column) read every cell right at tt, ff, sf and fs, and nothing right at ss. The bench runs the delay line at all eight codes and takes the code that the calibration would pick from its hardest read of 0 (a 0 against 15 ones). At ss, 1.62 V and 0 C, that read was still 1 at codes 3 and 4, and codes 5 to 7 gave no strobe at all, so the bench's calibration ended at code 7 and 0 of 34 reads came out right (`signoff sim signoff/goa5t_column.toml column --corner ss`, 2026-12-25).

The read of 0 is slower than on the schematic because of WE, which the deliberately weak MPW drives up in a read and which carries about 20 fF of wire instead of 6 fF. A scratch run of the same bench at ss with every capacitor on WE deleted from the extraction read 34 of 34. The missing strobes, though, came from the bench. Its windows were copied from the core's timing bench at code 3, so START closed 6.1 ns after the clock edge, before the strobes of codes 5 to 7. The core holds a read open until its own strobe has fired, so it has no such limit. The bench now takes its windows from the core at code 7 at ss, which the timing bench prints (`signoff sim signoff/goa5t.toml timing --corner ss --at code=7`: strobe 8.57 ns, START closing at 9.83 ns, the X reset ending at 15.84 ns). With those windows the column at ss calibrates to code 6 and reads 34 of 34 (same command, 2026-12-25, commit f85fef4, 318 s of CPU).

The miss came back with the resized cell. The column redrawn at the new sizes (cell 6.865 um high) passes DRC and LVS, and the full `signoff run signoff/goa5t_column.toml` with N3 at 3.0 um gave 34 reads at tt, ff, sf and fs but 18 at ss (2026-12-25, commit 846cbb0). With N3 at 2.5 um the bench at ss gave 19 (`signoff sim signoff/goa5t_column.toml column --corner ss`, commit ae5bc38). Its calibration read passed at code 4, so it took code 5, and every read of 0 after the all-zero writes came back as 1.

The reads were right, and the writes had failed. A scratch copy of the bench that saves every storage node, WE, WEB and BLB (extracted column, ss, commit ff5b8d9) showed that the writes of 0 to rows 0 to 13 never flipped their cells, that row 14 flipped only after its wordline fell, and that the write of 1 to row 15 in cycle 66 failed too. The column then read back its old 1s, and the last read of 1 found the old 0. Only rows 14 and 15 held 0, which is why 19 reads came out right.

A write is a ratioed fight. To write a 0, N2 and N3 pull Q into the clamped BLB against P1, whose gate is the low node QB. After every access that node sits 0.19 to 0.24 V below ground (section on low nodes below ground), and as Q starts to fall, P1's large gate drags QB further down to about -0.4 V, so P1 (3.0/0.29 um) has about 2 V of drive. With the 2.0 um clamp, BLB rose to 0.15 V under that current, and Q stalled near 0.75 V, where P2 barely conducts at ss and 0 C. A write of 1 stalls in the same way with the sides swapped. The schematic column with its wire estimates (the same scratch bench with goa5t_colwire added, ss) wrote in 1.03 to 1.88 ns from the wordline at half the supply, inside the wordline's 2.2 ns, with Q stalled about 0.15 V lower, so the margin was already thin. Scratch runs of the extraction without the wiring capacitance of the storage nodes, without that of BLB, WE and WEB, with the schematic's junction areas, or with a second output stage on the WEB driver (as in an and2b_2) still read only 17 to 20 of 34, so no single group of parasitics took the margin away. Note that blbread writes a cell whose low node starts at ground, which is why it gave 0.194 ns at ss (section on the checks of the kept cell).

MCLAMP is now 4.0/0.15 um instead of 2.0/0.15 um, in the column generator and the layout's size table (commit 5b175f8). BLB then stays near 0.07 V through a write, and the writes at ss take 0.72 to 1.14 ns from the wordline at half the supply. Rows written later take longer, because every cell that already holds 0 has its N2 channel fully on and loads WEB harder. At fs the writes take 0.40 to 0.51 ns (the scratch bench again, extracted column, commit 5b175f8). A 3.0 um clamp also read 34 of 34 at ss, but took up to 1.50 ns. The column is 2 um taller, 841.7 um2, and DRC and LVS stay clean (`signoff run signoff/goa5t_column.toml --only drawn`, commit 5b175f8). The column bench on the extracted column then read 34 of 34 at every corner (`signoff sim signoff/goa5t_column.toml column --corner CORNER`, commit 5b175f8). The wider clamp also loads RDB, which moved the core's clamp replica and with it the bench's windows (next section). With the new windows the bench again reads every cell right at every corner (same command, commit e11405e, extracted, one run per corner):

| Corner | Calibrated code | Reads | CPU (s) |
|---|---|---|---|
| tt | 4 | 34 | 318 |
| ss | 5 | 34 | 310 |
| ff | 4 | 34 | 301 |
| sf | 5 | 34 | 293 |
| fs | 3 | 34 | 303 |

## Column 15 in the core

Column 15 of the core is the drawn column under the cell name goa5t_column15, and signoff/goa5t.toml gives that cell its layout. Inside the configuration of kind models, `signoff sim` extracts it with Magic and matches it with netgen before each bench (the run's cells.spice holds "goa5t_column15, extracted by Magic"). Its estimated wire load is gone, and only the BL run to the readout (2 fF), which lies outside the drawn column, is kept as an estimate. Note that signoff still prints "met on the schematic" for these runs, naming the kit cells of the bench that kind models takes from the kit's SPICE.

The extraction is flat, so the nodes of a cell in column 15 are xcN_q and xcN_qb. signoff renames a literal probe one level down, such as v(xcol.xc0.q) in a bench that instantiates the column itself, but not a name built in an ngspice loop, nor the `.ic` lines of an included file two levels down (the timing bench first stopped on `.ic v(xcore.xcol15.xc0.q)`). benches/gen_core_ic.tcl, the standby bench and the drawn hammer bench therefore write the extraction's names for column 15.

With column 15 extracted and the 4 um clamp, the timing bench at ff gave a clamp-to-wordline margin of 0.282 ns at column 15 and 0.314 ns at column 0, against the 0.3 ns of order_clamp (`signoff sim signoff/goa5t.toml timing --corner ff`, commit dcde7b3). The extracted RDB carries 3.1 fF of wiring and the wider clamp's gate, while the replica in goa5t_ctrl, which holds WLEN until its own copy of the clamp gate has fallen, was loaded by a 1 um gate. Its load is now a 4 um gate like the column's clamp (commit 884d50e). The ctrl bench's estimate of the column's clamp gate is 4 um as well, and at ff its clamp margin is 0.381 ns, against 0.405 ns before (`signoff sim signoff/goa5t.toml ctrl --corner ff`, commit 1560941). Every hard ordering then holds at every corner (`signoff sim signoff/goa5t.toml timing --corner CORNER`, commit 884d50e, column 15 extracted):

| Corner | order_clamp (ns) | order_wordline (ns) | order_reset (ns) | order_next (ns) | cycle_end (ns) | core_read1 | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.447 | 0.552 | 0.901 | 12.59 | 8.53 | 100 % | 118 |
| ss | 0.746 | 0.924 | 1.652 | 7.69 | 13.98 | 100 % | 127 |
| ff | 0.324 | 0.424 | 0.627 | 14.68 | 6.21 | 100 % | 120 |
| sf | 0.570 | 0.752 | 1.221 | 10.25 | 11.08 | 100 % | 125 |
| fs | 0.350 | 0.444 | 0.670 | 14.13 | 6.83 | 100 % | 120 |

The heavier replica delays the wordline of every access by about 60 ps at ss (the read wordline now rises 2.72 ns after the clock edge at ss and code 3, against 2.66 ns before the change). The column bench takes the new windows from the same bench at code 7 (`signoff sim signoff/goa5t.toml timing --corner ss --at code=7`, commit 884d50e: strobe 8.62 ns, START closing at 9.88 ns, the X reset ending at 16.19 ns).

The march at ss with column 15 extracted reads 512 of 512 bits, but the calibration takes code 4 instead of code 2 (word 31 first passes at code 3 in the sweep), needs 13 cycles instead of 7, and the access grows to 6.70 ns from the 5.25 ns of the CI run of commit 380019e (`/usr/bin/time -f '%U %S' signoff sim signoff/goa5t.toml march --corner ss`, commit 1560941, 3079 s of user and 8 s of system CPU). Column 15 holds bit 7 of word 31, and its read of 0 is slower on the extraction for the reason given below. The access row (at most 8 ns) is still met, and the stretch row moves further away. The other corners of the march have not been run with the extraction. The power bench at tt draws 280.7 uA and the held-clock bench at tt reads back 128 of 128 bits (`signoff sim signoff/goa5t.toml power --corner tt`, commit e11405e, 116 s, and the same for clockheld, 316 s), and the standby bench at tt gives 0.0077 uA, a drift of 0.37 % and a smallest split of 99.998 % (same for standby, commit dcde7b3, 79 s).

The hammer bench on two extracted copies of column 15 (benches/hammer_drawn.sp, `signoff sim signoff/goa5t.toml hammer_drawn --corner CORNER`, commit dcde7b3) reads 32 of 32 of each value at tt, ff, sf and fs, and 32 of 32 ones but no 0 at ss. It strobes BL 3.0 ns after WL0 rises, and at ss BL falls through half the supply 3.17 ns after WL0 (a scratch copy of the bench with timing probes). WE reaches half the supply 1.03 ns after WL0, because the weak MPW now drives 25.0 fF of extracted wiring instead of the 7.6 fF estimate, on top of 15 N1 gates with a full channel. The schematic hammer, with the estimate, reads the same 0 in 2.18 ns (section on larger drivers below). The core itself strobes later at ss (code 5 in the column bench, 4.8 ns after the wordline), so the column bench reads this 0 right, but the hammer's fixed strobe is missed. A wider MPW would bring the read back inside 3 ns (1.79 ns at 1.5 um on the schematic, table below), at the cost of a deeper QB dip in every read of 0, which the disturb bench over mismatch would have to confirm. The row was left open, and is met since MPW became 1.8/0.5 um (section on the read of 0 late at ss with the drawn wiring).

## Larger drivers slowed every read through WE

With the drivers of attempt 9 (2.0/0.25 um) blbread's WL-to-BL time at ss grew from 1.87 ns to 3.04 ns, and with the kept drivers (1.5/0.2 um) the hammer bench at ss read 0 of 32 zeros right (`signoff sim signoff/goa5t.toml hammer --corner ss`, schematic). In a read, WE is raised by the column's weak pull-up MPW (then 0.6/0.5 um), and its 16 N1 gates had grown two to three times. With the kept drivers, WE reached 0.9 V 1.56 ns after the wordline instead of 0.91 ns, and BLB followed WE. The hammer's column is the worst case, because its 15 cells at 1 hold QB low, so their N1 gates see a full channel as WE rises. The kept drivers (1.5/0.2 um) alone still read 3.9 ns after WL0 there. MPW then became 1.2/0.5 um, twice as wide for an N1 gate load about twice as large, and P2 is about three times stronger than in the first cell, so the read of 0 still dips QB far less than before (read disturb, below).

Scratch runs of the hammer deck at ss, first read of 0, from WL0 to BL at half the supply (schematic, all with the column wire estimates of the larger cell):

| Cell drivers | MPW (W/L um) | WL to BL (ns) |
|---|---|---|
| first cell, 1.0/0.15 | 0.6/0.5 | 2.67 |
| 1.5/0.2 (kept) | 0.6/0.5 | 3.88 |
| 1.5/0.2 (kept) | 0.9/0.5 | 2.80 |
| 1.5/0.2 (kept) | 1.2/0.5 | 2.18 |
| 1.5/0.2 (kept) | 1.5/0.5 | 1.79 |

With the drawn column's wiring in place of those estimates, MPW is now 1.8/0.5 um (section on the read of 0 late at ss with the drawn wiring).

## Retention bench dropped the cells that lost their state

The retention bench printed a cell's low and high node only when the high node was more than half the supply above the low node. A flipped or collapsed cell then dropped out of `low_pct` and `high_pct`, so hold_low and hold_high could pass while a sample lost its data. Every cell of every sample now prints both figures, and `lost_cells` counts the cells whose high node is not more than half the supply above the low node (row retention_lost, exactly 0). The count is checked by `tclsh tests/run_retention.tcl` (row retention_count_tests), which runs the bench's own control block on netlists of fixed node voltages from tests/cases/retention: known answers with the worst node in a cell that stores 0 and in one that stores 1, a flipped cell of each kind, a cell at the symmetric point, a split of exactly half the supply, a missing node (ngspice must stop) and a garbled or empty case (the reader must refuse it).

## X reset over its budget

The core now carries a 0 V source on the supply of each block kind (control, decoder, delay line, columns, readout), and the power bench prints the current of each, with the decoder's current while ALL is high taken as the X reset. At tt (`signoff sim signoff/goa5t.toml power --corner tt`, 2026-12-25, schematic, 133 s of CPU) the parts add up to the total of 281.9 uA:

| Part | Budget (uA) | Power bench (uA) |
|---|---|---|
| Input flops, clock and control | 80 | 65.2 |
| Decoder and the selected wordline | 30 | 25.9 |
| X reset of all 16 wordlines | 60 | 105.5 |
| Columns (WE, WEB, BLB, BL) | 60 | 74.8 |
| Delay line and readout | 30 | 10.5 |
| Reserve | 40 | 18.1 left |

The X reset draws 1.8 times its budget, because each wordline now carries sixteen N3 gates of 2.5/0.15 um against the minimum N3 that the budget assumed, and the columns draw 25 % more, because N1 and N2 (1.5/0.2 um) load WE and WEB. At that commit the total stayed under the active row's 300 uA, so the budget lines were not held as rows. N3 cannot grow further without a shorter X reset pulse or smaller wordline drivers.

## Crossings of the specification's ranges

The corners of the sign-off run hold the slow process at 1.62 V and 0 C and the fast one at 1.98 V and 70 C, with the passives following the transistors. `make crossings` runs each block's shortest bench, without mismatch, at four crossings that the ranges also allow: ss at 1.98 V and 0 C (slow and cold at the high supply), ff at 1.62 V and 70 C (fast and hot at the low supply), and ss and ff with the passives at the opposite extreme (benches/crossings.toml). The run of 2026-12-25 (commit c1f3545, schematic) met every row that the benches carry there except access_leak_ratio, which is missed at the sign-off corners too (pending):

| Crossing | Self-refresh ratio, 0 C and 70 C | Low node, retention (%) | WL to BL (ns) | Delay step (ns) | Core timing rows |
|---|---|---|---|---|---|
| ss, 1.98 V, 0 C | 1.86, 3.84 | 9.57 | 0.46 | 0.36 | met |
| ff, 1.62 V, 70 C | 762, 21.6 | 1.37 | 0.61 | 0.36 | met |
| ss, 1.62 V, 0 C, passives low | 86.6, 4.02 | 2.36 | 1.41 | 0.54 | met |
| ff, 1.98 V, 70 C, passives high | 237, 19.9 | 1.32 | 0.27 | 0.26 | met |

The hammer and disturb benches read every cell right at all four, and the standby current settled (at most 0.13 % of change). The one case that stops working is retention at ss, 1.98 V and 0 C, whose low node sits at 9.57 % of the supply even without mismatch. Over 40 samples it reaches 14.8 % (224 of 1280 cell figures above 10 %, no cell lost) at 0 C and 3.2 % at 70 C (`signoff sim benches/crossings.toml retention --corner ss_cold_high --samples 40`, 34 s of CPU). The slow NMOS drivers pull the low node down with 4.6 fA while the pfet's gate-induced leakage, which grows with the supply, pushes 2.5 fA up. That case is now the row hold_low_crossed, at both supply extremes in the fast and slow corners, and it stays on the pending list.

## Schematic columns lighter than the drawn one

goa5t_colwire gave each schematic column 7.6 fF on BLB, WE and WEB and 0.7 fF on each wordline, estimated for a 3.5 um cell, while the extraction of the drawn column (6.865 um cell) carries 21.2 fF on BLB, 25.0 fF on WE, 25.1 fF on WEB and 0.96 to 1.0 fF on each wordline (`signoff extract`, commit 5b175f8). Columns 0 to 14 of the core now carry those extracted loads, so that every column is loaded like column 15.

With them the active current at tt rises from 280.3 uA to 302.9 uA, above the 300 uA of the active row (`signoff sim signoff/goa5t.toml power --corner tt`, 2026-12-25, schematic columns with the extracted loads and column 15 extracted, 112 s of CPU). The columns draw 88.8 uA against 72.5 uA before, and the X reset 111.2 uA against 106.6 uA. The ordering rows of the timing bench still hold at ff and ss (smallest clamp margin 0.328 ns at ff, cycle end 14.0 ns at ss). The active row stays open until the current comes down. The X reset, at almost twice its budget, is the first place to look, because it charges all sixteen wordlines in every cycle.

## Read of 0 late at ss with the drawn wiring

With the drawn column's wiring on the schematic columns (previous section), the read of a 0 against 15 ones at ss ended after the fixed strobe of the hammer, hammer_drawn and disturb benches, which sample BL 3.0 ns after the wordline pulse starts. At ss they read 0 of 32, 0 of 32 and 3 of 128 zeros right, and the drift bench read one 0 wrong at fs (CI run on a clean clone of commit c2d8e31). WE carries 25.0 fF of wiring instead of 7.6 fF, and the weak read pull-up MPW (1.2/0.5 um) brought it to half the supply only 1.06 ns after WL0, so BL crossed half the supply 3.23 ns after WL0 in the hammer deck at ss.

MPW is now 1.8/0.5 um in the column generator, the drawn column's size table and the mismatch read bench's copy (commit e1f5e7e). A wider MPW shortens the read of 0, and it also shrinks the growth of the read when the supply falls, because raising WE is the part of the read that slows most at low supply (section on where the read spends its time). The cost is a deeper QB dip in every read of 0 wherever WE is already high when the wordline opens (ff, and fs at 1.98 V), because BLB then charges from QB through N1 and N3 as fast as the cell lets it. The width of 1.8 um leaves the hammer's read at ss about 0.6 ns inside its strobe and keeps the lowest QB at ff near 86 % of the supply, 10 points above the read_disturb_mismatch row. The length stays at 0.5 um, so that MPW keeps tracking P2 and its own mismatch stays small. A shorter device of the same strength (1.2/0.35 um) gave the same read time and the same dip.

The sizes were compared in scratch copies of the hammer and disturb decks cut to three and four reads, with MPW changed in the netlisted column (schematic columns with the drawn wiring, commit 350d3f8, no mismatch). The read time runs from WL0 to BL at half the supply in the last read, and the QB figure is the read cell's lowest QB as a share of the supply.

| MPW (W/L um) | Hammer at ss (ns) | Disturb at ss (ns) | Lowest QB, disturb at ff (%) | Hammer at fs, 0 C, 1.98 V and 1.62 V (ns) |
|---|---|---|---|---|
| 1.2/0.5 (before) | 3.23 | 2.84 | 94.4 | 0.91, 2.61 |
| 1.5/0.5 | 2.67 | 2.35 | 90.7 | 0.70, 2.17 |
| 1.6/0.5 | 2.53 | 2.22 | 89.1 | 0.65, 2.06 |
| 1.8/0.5 (kept) | 2.28 | 2.00 | 85.9 | 0.56, 1.87 |
| 2.0/0.5 | 2.08 | 1.83 | 82.7 | 0.49, 1.71 |
| 2.4/0.5 | 1.78 | 1.56 | 77.0 | 0.38, 1.47 |
| 3.0/0.5 | 1.47 | 1.29 | 70.7 | 0.30, 1.23 |
| 1.2/0.35 | 2.30 | 2.01 | 85.3 | 0.57, 1.81 |

Six mismatch draws of the cut disturb deck at ff with MPW at 1.8/0.5 um gave a lowest QB of 85.4 to 88.1 %. The cut hammer_drawn deck at ss, on column 15 extracted at commit e1f5e7e, reads the 0 in 2.31 ns against 3.17 ns before. blbread at ss takes 1.97 ns from the wordline to BL (`signoff sim signoff/goa5t.toml blbread --corner ss`, commit e1f5e7e, schematic, 6 s of CPU), against 2.79 ns for the same run with MPW set back to 1.2/0.5 um in its netlist.

The drawn column keeps its outline of 841.7 um2, because MPW grows downwards beside MPS (2.0 um), and the VDD run still crosses MPW's channel above its gate pad. The column's configuration ends in SIGNOFF PASS with DRC and LVS clean for goa5t_column and goa5t_column15, the layout fault caught by LVS, and column_rw at 34 of 34 reads at every corner, calibrated to code 3 at tt, sf and fs and code 4 at ss and ff (`signoff run signoff/goa5t_column.toml -j 2`, commit 130342e, extracted, 1507 s of user CPU in all). Magic's DRC is also clean with MPW at 2.0 um and finds 9 errors at 2.2 um, so MPW must not grow wider than MPS in this drawing. At commit e1f5e7e every row of the column benches is met at every corner (`signoff sim signoff/goa5t.toml BENCH --corner CORNER`, the disturb bench with `--samples 0`, schematic columns with the drawn wiring, hammer_drawn on two extracted copies of column 15, one run at a time, CPU as user time):

| Bench | ss | tt | ff | sf | fs | CPU per run (s) |
|---|---|---|---|---|---|---|
| hammer, 0s and 1s right of 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 99 to 114 |
| hammer_drawn, 0s and 1s right of 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 108 to 122 |
| disturb, reads right of 128 | 128 | 128 | 128 | 128 | 128 | 55 to 64 |
| disturb, lowest QB (%) | 95.0 | 93.8 | 85.7 | 94.6 | 88.5 | |
| drift, wrong reads | 0 | 0 | 0 | 0 | 0 | 156 to 177 |

Over 40 mismatch samples the disturb bench reads all 128 zeros right in every sample at ff and sf, and the read cell's QB stays at least 85.1 % of the supply at ff and 94.4 % at sf, against 94.2 % at ff with MPW at 1.2/0.5 um (`signoff sim signoff/goa5t.toml disturb --corner ff,sf --samples 40 -j 2`, commit 130342e, schematic, rows read_disturb_mismatch and read_disturb_mismatch_reads met, 5339 s of user and 24 s of system CPU for both corners).

The drift bench's calibration read now first passes at code 2 under all four conditions at tt, ff, sf and fs. At ss it passes at code 1 at 1.98 V and at code 2 at 1.62 V, so a move from 1.98 V to 1.62 V there still spends the guard step.

The wider gate of MPW loads RDB, so the clamp turns off later. order_clamp at ff is 0.315 ns against 0.328 ns in the CI run of commit c2d8e31, 15 ps above its limit (`signoff sim signoff/goa5t.toml timing --corner ff`, commit e1f5e7e, 127 s of CPU). At ss every ordering holds, with a clamp margin of 0.734 ns and the cycle ending 14.00 ns after the clock edge (same command at ss, 146 s). tt, sf and fs were not run. goa5t_ctrl holds no copy of MPW. Its clamp replica copies only the clamp's 4 um gate on RDB, and was left as it is.

The active current at tt is 304.45 uA against 302.9 uA, with the columns at 89.97 uA against 88.8 uA (`signoff sim signoff/goa5t.toml power --corner tt`, commit e1f5e7e, 130 s of CPU). The charge that WE takes in a read does not depend on MPW's width, while MPW's gate on RDB, which switches in every read, grew by 0.3 um2 in each column.
