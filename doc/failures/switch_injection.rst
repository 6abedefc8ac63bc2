SC switches took a constant charge from every reference cycle
==============================================================

The typical conversion of 0.5 V at N = 128 read 78 (39 + 39) in the typ bench at commit b7ed9e0 (schematic), one count above 76 to 77. The held levels and the follower sources at the end of PH1 predict 77.55 in the first half and 76.5 in the second.

Cause
-----

We fitted the loop's own balance from the integrator voltage at the end of each PH2 (first half, 63 cycles). It gave M/N = 0.6125, against 0.6059 from the source levels. A hand-written deck of the vi_pair schematic with one SC resistor clocked at a time, drains on 0 V sources and VB from the replica, then measured the charge of each SC resistor per cycle (schematic, typical; the deck was a one-off and is not kept in the project):

- Charge per cycle fits Q = C_D x X - 0.45 fC over the two source levels. The constant is the turn-off charge of the PH1 switch (0.6 um / 0.45 um) that stays on the follower side, less that of the PH2 switch that stays on C_D. The reference, at the larger X, loses a smaller share than the signal, so the count reads high by about 0.43.
- The sink at the higher source carries 1.5 nA more (channel-length modulation of the 4 um / 25 um device over 0.49 V). This adds about 0.24 count, and acts as a gain term.

The swap does not cancel either term, because both follow the source voltage and not the device.

Fix
---

The PH2 switch is 1.5 times as wide as the PH1 switch (0.9 um against 0.6 um). Its turn-off charge on C_D then cancels that of the PH1 switch, and the fitted constant is 0.007 fC. A PH1 switch of 0.3 um overshoots to -0.44 fC, so the balance comes from the ratio and not from a smaller switch. The same conversion now reads 77 (38 + 39), and the loop's own balance gives M/N of 0.6066 and 0.6029 in the two halves (``signoff sim signoff/column.toml typ --corner typ``, schematic). The sink term is left as it is. It stays within the gain rows, and a cascode would need another bias line.
