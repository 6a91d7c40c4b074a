# Design notes

Each entry is a design failure met while building goa5t, with its cause and its fix or present state.

## Leakage figures swamped by gmin

The first leakage run of a minimum-size cell at tt and 0 C showed the low node settling near 1.08 V, and every device appeared to leak about 1 to 2 pA. The cause was ngspice's default gmin of 1e-12 S across each junction, which alone carries 1.6 pA at 1.6 V. Every deck that measures leakage or retention now sets gmin to 1e-15 S or lower, and the cell's currents were measured again.

## Hidden self-refresh against pfet GIDL at 0 C

With gmin out of the way, a scratch sweep of single devices at 0.18 V across them (the low node at 10% of the supply) gave these currents per um of width:

| Corner, 0 C | nfet_01v8_lvt, L = 0.15 um | pfet_01v8 off, L = 0.5 um |
|---|---|---|
| tt | 0.05 pA | 0.26 pA |
| ss | 0.004 pA | 0.28 pA |
| sf | 1.1 pA | 0.26 pA |
| fs | 0.003 pA | 0.26 pA |
| ff | 0.2 pA | 0.23 pA |

The pfet's current is almost all gate-induced drain leakage (`igidl` in the BSIM4 output), which barely moves with temperature or channel length, while the lvt driver's subthreshold current falls by two orders of magnitude from 70 C to 0 C. So the pull-up leakage of the off PMOS exceeds the pull-down leakage of an equal-width lvt driver at 0 C in four of the five corners, and the leakage inequality of the cell's paper (Section II.A) fails there unless the driver is tens of times wider than the PMOS. The sizing attempts made against it, and their figures, are recorded below.
