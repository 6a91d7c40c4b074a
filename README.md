# goa5t

goa5t is a 256-bit SRAM macro for SKY130 that keeps per-column dark-offset coefficients beside an image sensor's column readout. The array has 16 rows by 16 columns and is read single-ended through a two-to-one column mux as 32 words of 8 bits. It is built from the disturb-free loadless 5T cell: a cross-coupled pfet_01v8 pair, two nfet_01v8_lvt drivers gated by WE and WEB whose sources meet at a write-assist node X, and a wordline-controlled N3 between X and BLB. One shared inverter per column turns BLB into BL.

Every access is self-timed from the rising clock edge at 50 MHz. The read strobe comes from a dummy column that performs its own read of 0 in every read access, followed by a current-starved stage whose 3-bit code adds unit loads to a copy of WE, so the strobe follows the read across supply and temperature. The code is calibrated at each start-up by a SystemVerilog state machine (goa5t_cal). It fills the fifteen words that share word 31's columns (words 1, 3, ..., 29) with ones, the content that makes a read of 0 slowest, then writes 0x00 to word 31, reads it back at rising codes and keeps the first passing code plus one guard step. Load your data after CAL_DONE, because the calibration overwrites those words.

```
        CLK CE WEN A[4:0] D[7:0]      RST_N      TEST_CODE_EN TEST_CODE[2:0]
                 |                      |                |
          +------v----------------------v----------------v------+
          | goa5t_cal: calibration state machine, port mux       |
          +------+----------------------------------------+------+
                 | CE WEN A D CODE                         ^ Q[7:0]
   +-------------v-----------------------------------------+--------------+
   | goa5t_core                                                          |
   |  goa5t_ctrl: input flops, self-timed RD/WR, WLEN, ALL, PCH_B        |
   |  goa5t_decoder -> WL[15:0]        goa5t_delayline (CODE) -> STRB     |
   |  16 x goa5t_column: 16 cells, write driver and BLB clamp,           |
   |                     PMOS precharge and shared inverter -> BL[15:0]  |
   |  8 x goa5t_readout: 2:1 mux and capture flop on STRB -> Q[7:0]      |
   +---------------------------------------------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 50 MHz. Inputs are registered on the rising edge and must be held for 2 ns after it |
| RST_N | in | Active-low reset. Releasing it starts the calibration |
| CE | in | Access enable |
| WEN | in | High for a write, low for a read |
| A[4:0] | in | Word address. A[0] selects the half, A[4:1] the row |
| D[7:0] | in | Write data |
| Q[7:0] | out | Read data, captured by the strobe |
| TEST_CODE_EN, TEST_CODE[2:0] | in | Force a strobe code in place of the calibrated one |
| CODE[2:0] | out | Strobe code in use |
| CAL_DONE | out | Calibration finished |
| CAL_ERR | out | No code passed. CODE is then 7 |

User accesses must wait for CAL_DONE, because goa5t_cal owns the core's port until then.

CE, WEN, A and D must stay stable for 2 ns after the rising CLK edge that registers them, and every bench of the core holds them at least that long. goa5t_ctrl clocks its input flops through its own clock buffer, so an input that changes right after the edge is taken at that edge at ss and sf. After CAL_DONE, goa5t_cal passes the port to the core without registering it, and the macro has no Liberty view, so the logic that drives the port must give this hold time itself. No bench of the project runs a hold shorter than 2 ns.

goa5t_core has one supply pin per block kind (VDD_CTRL, VDD_DECODER, VDD_DELAY, VDD_COLUMNS and VDD_READOUT) and one ground pin, VSS. Tie the five supply pins together outside the core. They are kept apart so that a testbench can measure each block kind's current.

## Results

All figures below come from the CI run on a clean clone of commit 27d1c1b (2026-12-26). Column 15 of the core is simulated from its drawn and extracted layout, and every other block from its schematic (xschem blocks, hand-written goa5t_core), with the other fifteen columns loaded by the drawn column's extracted wiring. No figure comes from the model. The corners are those of the specification (tt 1.8 V 27 C, ss 1.62 V 0 C, ff 1.98 V 70 C, sf 1.62 V 70 C, fs 1.98 V 0 C). Where a row runs at several corners, the worst figure is given with its corner.

| Row | Limit | Result | Bench |
|---|---|---|---|
| rw_typical | 512 bits at tt | 512, met | march |
| rw_corners | 512 bits | 512 at every corner, met | march |
| access | at most 8 ns | 6.48 ns at ss, met | march |
| access_stretch | at most 5 ns (stretch) | 6.48 ns at ss, missed (pending) | march |
| cal_cycles | at most 64 | 25 at tt, ff and sf, met | march |
| cal_excess | 0 to 2 steps | 1 at every corner, met | march |
| hold_low | at most 10 % | 6.43 % at ss, 0 C, met | retention, 40 samples |
| hold_high | at least 90 % | 100 %, met | retention, 40 samples |
| self_refresh | at least 1 | 1.65 at fs, 70 C, met | leakage |
| standby | at most 3 uA | 0.931 uA at ff, met | standby |
| active | at most 300 uA | 311.71 uA at tt, missed (pending) | power |
| model_agree | at most 15 % | not built (pending) | |
| logic_bench, logic_reset | 0 failures | 0, met | logic (Icarus) |
| flow_setup, flow_hold, flow_violations | | not built (pending) | |
| strobe_peak (own) | at least 90 % | 101.1 % at ff, met | march |
| read_disturb (own) | 128 reads | 128 at every corner, met | disturb |
| read_disturb_mismatch (own) | at least 75 % | 85.0 % at ff, met | disturb, 40 samples at ff and sf |
| read_pump, idle_pump (own) | within 5 mV | -2.44 mV at ss, met | disturb |
| idle_low (own) | -30 % to 10 % | -4.5 % at ss, met | disturb |
| hammer_read0, hammer_read1 (own) | 32 reads | 32 at every corner, met | hammer |
| hammer_drawn_read0, hammer_drawn_read1 (own) | 32 reads | 32 at every corner, met | hammer_drawn, extracted column 15 |
| clock_held_read1 (own) | at least 90 % | 100 % at every corner, met | clockheld |
| clock_held_readback (own) | 128 bits | 128 at every corner, met | clockheld |
| access_leak_ratio (own) | 5 to 10 | 5.9 to 190, missed (pending) | leakage |
| retention_lost (own) | 0 cells | 0, met | retention, 40 samples |
| hold_low_crossed (own) | at most 10 % | 14.8 % at ss, 1.98 V, 0 C, missed (pending) | retention, 40 samples at both supplies |
| order_clamp (own) | at least 0.3 ns | 0.315 ns at ff, met | timing |
| order_wordline (own) | at least 0.3 ns | 0.415 ns at ff, met | timing |
| order_reset (own) | at least 0.3 ns | 0.629 ns at ff, met | timing |
| order_next (own) | at least 0.3 ns | 6.62 ns at ss, met | timing |
| cycle_end (own) | at most 19.7 ns | 15.08 ns at ss, met | timing |
| core_read1 (own) | at least 90 % | 100 %, met | timing |
| strobe_step (own) | at least 0.1 ns | 0.139 ns at ff, met | delay |
| drift_errors (own) | 0 reads | 0 at every corner, met | drift |
| standby_settled (own) | at most 1 % | 0.17 % at ss, met | standby |
| standby_split (own) | at least 80 % | 98.3 % at fs, met | standby |
| guard_margin (own) | at least 0 ns | 0.098 ns at fs, met | mismatch_read, 8 samples at ss and fs (the 40 samples of `make mismatch-read` were not rerun with the dummy-column line) |

Outside the extracted column 15, the kit's standard cells are simulated from the kit's SPICE netlists, which carry no junction areas and no wiring, so the strobe and access figures are shorter than the cells' layout would give, and the calibrated code and cycle count can differ from it. The access is measured with one kit inverter input (sky130_fd_sc_hd__inv_1) on each Q. With the cells' layout parasitics, a heavy load on Q takes the access at ss past its 8 ns limit, so keep the load on Q close to that of the benches. No bench of the project simulates those parasitics.

goa5t ended in SIGNOFF OPEN in that run: every row that failed is on the pending list. goa5t_column ended in SIGNOFF PASS.

CPU time, one ngspice thread with KLU: in that CI run the march took about 75 minutes of CPU at each corner (process times, with other marches sharing the cores for its first 40 minutes), against a target of 45 at tt (pending march-cpu). `signoff sim` runs of the same benches at commit 27d1c1b, side by side on the eight cores before the CI run (user time from /usr/bin/time around each command), took 67 minutes a corner on average for the march, 39 minutes for the held-clock bench at all five corners, 33 minutes for timing at all five (most of it at tt, whose operating point needed source stepping), 9 minutes for standby at all five, 2.6 minutes for power at tt, 16 minutes for the column bench at all five, 17 minutes for the mismatch read bench's 16 samples and 1 minute for the delay bench. The drift bench took 37 minutes for its five corners in a run of the same bench with a coded stage of twice the present width, against about 14 minutes before the dummy column, because it holds eight copies of the line and its wordlines now pass through decoder gates. The whole CI run took 4928 s of wall time and 605 minutes of CPU (user and system, measured with /usr/bin/time around .ci/run), against the 60 minutes of wall time asked.

Open rows and parts not built yet are listed in signoff/pending, which the test command prints. The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and the design review table is in doc/design_review.rst.

## Drawn column

One column (16 cells, write driver with the BLB clamp, PMOS precharge and shared inverter) is drawn by the Magic Tcl script layout/goa5t_column.tcl, whose table at the top holds every device size. `make layout` writes build/layout/goa5t_column.gds and `make layout-png` redraws doc/goa5t_column_layout.png. Its own configuration, signoff/goa5t_column.toml, runs DRC (KLayout and Magic), LVS, extraction, the column bench and the layout fault. The column bench drives the extracted column through kit cells with the core's windows at code 7 at ss, runs the delay line at every code and counts the reads at the code that the calibration would take.

Column 15 of the core, the critical column at the far end of the wordlines, is the same drawing under the cell name goa5t_column15. `make layout` also writes build/layout/goa5t_column15.gds (the script takes the name from `COLUMN_CELL`), and the column generator writes a schematic of that name. signoff/goa5t.toml gives goa5t_column15 its layout, so every core bench simulates column 15 from its extraction, while the other 15 columns stay schematic with goa5t_colwire beside them. The column's configuration checks the DRC and LVS of both cells, because a configuration of kind models runs neither. The hammer_drawn bench is the hammer bench on two extracted copies of column 15.

| Item | Result | Source |
|---|---|---|
| Column | 841.7 um2 | `signoff run signoff/goa5t_column.toml --only drawn`, commit 5b175f8 |
| DRC, LVS, extraction | clean, matched, for goa5t_column and goa5t_column15 | CI run on a clean clone of commit 27d1c1b |
| column_rw (at least 34 reads) | 34 at every corner | CI run on a clean clone of commit 27d1c1b, extracted |
| Layout fault (a missing contact on P1's gate) | caught by LVS | CI run on a clean clone of commit 27d1c1b |
| hammer_drawn_read0, hammer_drawn_read1 (own, 32 reads) | 32 of each at every corner | CI run on a clean clone of commit 27d1c1b, column 15 extracted |
| order_clamp, order_wordline, order_reset, order_next, cycle_end, core_read1 (own) | met at every corner, smallest clamp margin 0.315 ns at ff, cycle end 15.08 ns at ss | CI run on a clean clone of commit 27d1c1b, column 15 extracted |
| active | 311.71 uA at tt, with the other columns carrying the drawn wiring, missed (pending) | CI run on a clean clone of commit 27d1c1b, column 15 extracted |
| rw_corners, access at ss | 512 bits at every corner, access 6.48 ns at ss (calibrated code 2), met, access_stretch missed | CI run on a clean clone of commit 27d1c1b, column 15 extracted, about 75 minutes of CPU at ss |

## Getting started

You need the tools that this machine provides, in these versions:

| Tool | Version | Source |
|---|---|---|
| ngspice | 45, compiled with KLU and d_cosim | the machine's own build |
| Icarus Verilog | 13 | the machine's own build |
| xschem | 3.4.7 | the machine's own build |
| Tcl, GNU make, git | as packaged | apt |
| sky130A PDK | | under `PDK_ROOT` |
| signoff | | the project's sign-off command |

The apt packages of these three are older (ngspice 44.2, Icarus 12 and xschem 3.4.4), and Icarus 12 cannot build goa5t_cal. So `.ci/run` installs only their shared libraries from apt, and stops with an error when a tool is missing or of another version. xschem keeps its user folder under build/xschem/home, so the build also works with an empty HOME.

goa5t does not ship `signoff`. It is the tool that judges the benches' figures against the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, the march at the typical corner (netlists and logic are built first):

```
make netlist logic && signoff sim signoff/goa5t.toml march --corner tt
```

Run the tests, which build everything from source, run the project's own tests and `signoff run` on every configuration in signoff/ side by side (each log goes to build/test/ and is printed when all have ended), then print the pending list:

```
make test
```

The project's own tests take a few seconds and can be run alone:

| Target | Checks |
|---|---|
| generated-check | every generated schematic and symbol is byte for byte what its generator in xschem/ writes |
| logic-test | goa5t_cal's march and reset benches in Icarus, over the cases in tests/cases/*.case |
| measure-test | the measurements that the decks share (benches/march_access.ctl, benches/worst.ctl, benches/delay_steps.inc, and the mismatch bench's benches/read_spread.ctl and benches/guard_step.ctl) against the known answers of tests/cases/*.sp, the march's strobe peak (benches/strobe_peak.ctl) against the decks that tests/test_strobe_peak.tcl writes, and the sizes that the mismatch bench copies from goa5t_column and goa5t_bitcell or stands capacitors for, the capacitors' values, and that the bench holds no ideal switch (tests/check_read_path.tcl), and that goa5t_core and every block below it, down to the kit's cells, hold nothing but kit devices and wire-load capacitors and resistors (tests/check_core_elements.tcl, first over the cases in tests/cases/core_elements) |
| column-test | the column bench's read count (benches/column_reads.tcl, with benches/read_samples.tcl) against known answers and garbled input |
| drift-test | the drift bench's read count (benches/drift_reads.tcl, with benches/read_samples.tcl) against known answers and garbled input |
| runner-test | both test runners count a must-fail case that is refused for another reason as a failure (tests/cases/runner/) |

A case that must fail names the reason it must be refused for (`must_fail REASON`, a regular expression that the runner's message must match), so a simulation that never ran or a garbled deck is never taken for the expected fault.

CI (`.ci/run`) installs its packages and calls `make test`.

Runs too long for CI are make targets that leave their output in build/records:

| Target | Run |
|---|---|
| converge | power, held-clock and standby benches at tt with their own step control and with steps of at most 50 ps |
| march-step | the whole march at tt and ss with its own step control, and with 50 ps steps as the reference |
| march-1mhz | the march at tt with a 1 MHz clock |
| mismatch-read | the mismatch read bench over 40 samples at ss and fs, two at a time (benches/mismatch_read.toml) |
| crossings | each block's shortest bench at ss with 1.98 V and 0 C, at ff with 1.62 V and 70 C, and at both with the passives at the opposite extreme (benches/crossings.toml) |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf blocks as schematics and symbols, and the generators of the regular ones (gen_*.tcl) |
| spice/ | goa5t_core, hand-written above the netlisted blocks |
| rtl/ | goa5t_cal |
| benches/ | ngspice decks and the march sequencer run through d_cosim |
| scripts/ | Netlist post-processing |
| signoff/ | Configuration, locked limits copy and the pending list |
| layout/ | Magic Tcl script of the drawn column |
| tests/ | Logic and read count tests, their cases, and the planted faults |
| doc/ | Design notes and the design review table |
