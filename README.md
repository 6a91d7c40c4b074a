# goa5t

goa5t is a 256-bit SRAM macro for SKY130 that keeps per-column dark-offset coefficients beside an image sensor's column readout. The array has 16 rows by 16 columns and is read single-ended through a two-to-one column mux as 32 words of 8 bits. It is built from the disturb-free loadless 5T cell: a cross-coupled pfet_01v8 pair, two nfet_01v8_lvt drivers gated by WE and WEB whose sources meet at a write-assist node X, and a wordline-controlled N3 between X and BLB. One shared inverter per column turns BLB into BL.

Every access is self-timed from the rising clock edge at 50 MHz. The read strobe comes from a current-starved delay line with a 3-bit code, and the code is calibrated at each start-up by a SystemVerilog state machine (goa5t_cal) that writes 0x00 to word 31, reads it back at rising codes and keeps the first passing code plus one guard step.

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
| CLK | in | Clock, 50 MHz. Inputs are registered on the rising edge |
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

## Results

All figures come from the schematic netlists (xschem blocks, hand-written goa5t_core) with estimated wire loads. No layout has been drawn or extracted yet, and no figure below comes from the model. Each figure names the `signoff sim` bench and corner that produced it.

RESULTS_TABLE

Open rows and parts not built yet are listed in signoff/pending, which the test command prints. The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and the design review table is in doc/design_review.rst.

## Getting started

You need the tools that this machine provides: ngspice with d_cosim, Icarus Verilog, xschem, Tcl, GNU make, the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command. goa5t does not ship `signoff`. It is the tool that judges the benches' figures against the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, the march at the typical corner (netlists and logic are built first):

```
make netlist logic && signoff sim signoff/goa5t.toml march --corner tt
```

Run the tests, which build everything from source, run the logic tests and `signoff run` on every configuration in signoff/, then print the pending list:

```
make test
```

CI (`.ci/run`) installs its packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf blocks as schematics and symbols |
| spice/ | goa5t_core, hand-written above the netlisted blocks |
| rtl/ | goa5t_cal |
| benches/ | ngspice decks and the march sequencer run through d_cosim |
| scripts/ | Netlist post-processing and the generators of the regular schematics |
| signoff/ | Configuration, locked limits copy and the pending list |
| tests/ | Logic tests and their cases |
| doc/ | Design notes and the design review table |
