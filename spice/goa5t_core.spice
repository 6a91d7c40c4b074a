* goa5t core

* Column c = 2b + h holds bit b of half h, and word w = 2r + h, so A0
* selects the half and A4..A1 the row. Column 15 sits at the far end of
* the wordlines and is the critical column.

.subckt goa5t_core CLK CE WEN A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0
+ CODE2 CODE1 CODE0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ VDD_CTRL VDD_DECODER VDD_DELAY VDD_COLUMNS VDD_READOUT VSS

* One supply pin per block kind, so that a bench can measure each one's
* current. Tie them together outside the core.

* control and input registers
xctrl CLK CE WEN A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 STRB
+ RA4 RA3 RA2 RA1 SEL DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ RD1 RD0 WR1 WR0 PCH_B1 PCH_B0 WLEN ALL DSTART DEN VDD_CTRL VSS goa5t_ctrl

* row decoder
xdec RA4 RA3 RA2 RA1 ALL WLEN
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ VDD_DECODER VSS goa5t_decoder

* strobe delay line
xdly DSTART CODE2 CODE1 CODE0 DEN STRB VDD_DELAY VSS goa5t_delayline

* estimated periphery wires
xperiwire RD1 RD0 WR1 WR0 PCH_B1 PCH_B0 SEL STRB DSTART DEN
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 VSS goa5t_periwire

* columns, half 0
xcol0 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN0 WR0 RD0 PCH_B0 BL0 BLB0 WE0 WEB0 VDD_COLUMNS VSS goa5t_column
xcol2 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN1 WR0 RD0 PCH_B0 BL2 BLB2 WE2 WEB2 VDD_COLUMNS VSS goa5t_column
xcol4 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN2 WR0 RD0 PCH_B0 BL4 BLB4 WE4 WEB4 VDD_COLUMNS VSS goa5t_column
xcol6 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN3 WR0 RD0 PCH_B0 BL6 BLB6 WE6 WEB6 VDD_COLUMNS VSS goa5t_column
xcol8 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN4 WR0 RD0 PCH_B0 BL8 BLB8 WE8 WEB8 VDD_COLUMNS VSS goa5t_column
xcol10 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN5 WR0 RD0 PCH_B0 BL10 BLB10 WE10 WEB10 VDD_COLUMNS VSS goa5t_column
xcol12 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN6 WR0 RD0 PCH_B0 BL12 BLB12 WE12 WEB12 VDD_COLUMNS VSS goa5t_column
xcol14 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN7 WR0 RD0 PCH_B0 BL14 BLB14 WE14 WEB14 VDD_COLUMNS VSS goa5t_column

* columns, half 1
xcol1 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN0 WR1 RD1 PCH_B1 BL1 BLB1 WE1 WEB1 VDD_COLUMNS VSS goa5t_column
xcol3 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN1 WR1 RD1 PCH_B1 BL3 BLB3 WE3 WEB3 VDD_COLUMNS VSS goa5t_column
xcol5 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN2 WR1 RD1 PCH_B1 BL5 BLB5 WE5 WEB5 VDD_COLUMNS VSS goa5t_column
xcol7 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN3 WR1 RD1 PCH_B1 BL7 BLB7 WE7 WEB7 VDD_COLUMNS VSS goa5t_column
xcol9 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN4 WR1 RD1 PCH_B1 BL9 BLB9 WE9 WEB9 VDD_COLUMNS VSS goa5t_column
xcol11 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN5 WR1 RD1 PCH_B1 BL11 BLB11 WE11 WEB11 VDD_COLUMNS VSS goa5t_column
xcol13 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN6 WR1 RD1 PCH_B1 BL13 BLB13 WE13 WEB13 VDD_COLUMNS VSS goa5t_column

* Column 15, the critical column, is simulated from its drawn layout, whose
* extraction carries its own wiring, so it has no estimated wire load.
xcol15 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ DIN7 WR1 RD1 PCH_B1 BL15 BLB15 WE15 WEB15 VDD_COLUMNS VSS goa5t_column15

* BL run from column 15 to its readout, outside the drawn column
cbl15 BL15 VSS 2f

* estimated wire loads of the schematic columns
xwire0 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB0 WE0 WEB0 BL0 VSS goa5t_colwire
xwire1 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB1 WE1 WEB1 BL1 VSS goa5t_colwire
xwire2 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB2 WE2 WEB2 BL2 VSS goa5t_colwire
xwire3 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB3 WE3 WEB3 BL3 VSS goa5t_colwire
xwire4 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB4 WE4 WEB4 BL4 VSS goa5t_colwire
xwire5 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB5 WE5 WEB5 BL5 VSS goa5t_colwire
xwire6 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB6 WE6 WEB6 BL6 VSS goa5t_colwire
xwire7 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB7 WE7 WEB7 BL7 VSS goa5t_colwire
xwire8 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB8 WE8 WEB8 BL8 VSS goa5t_colwire
xwire9 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB9 WE9 WEB9 BL9 VSS goa5t_colwire
xwire10 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB10 WE10 WEB10 BL10 VSS goa5t_colwire
xwire11 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB11 WE11 WEB11 BL11 VSS goa5t_colwire
xwire12 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB12 WE12 WEB12 BL12 VSS goa5t_colwire
xwire13 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB13 WE13 WEB13 BL13 VSS goa5t_colwire
xwire14 WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ BLB14 WE14 WEB14 BL14 VSS goa5t_colwire

* readout, one bit per column pair
xrd0 BL0 BL1 SEL STRB Q0 VDD_READOUT VSS goa5t_readout
xrd1 BL2 BL3 SEL STRB Q1 VDD_READOUT VSS goa5t_readout
xrd2 BL4 BL5 SEL STRB Q2 VDD_READOUT VSS goa5t_readout
xrd3 BL6 BL7 SEL STRB Q3 VDD_READOUT VSS goa5t_readout
xrd4 BL8 BL9 SEL STRB Q4 VDD_READOUT VSS goa5t_readout
xrd5 BL10 BL11 SEL STRB Q5 VDD_READOUT VSS goa5t_readout
xrd6 BL12 BL13 SEL STRB Q6 VDD_READOUT VSS goa5t_readout
xrd7 BL14 BL15 SEL STRB Q7 VDD_READOUT VSS goa5t_readout

.ends goa5t_core
