Integrator state across the swap window on the drawn core
=========================================================

The swap block's row swap_hold (change of P2 - P1 across the frozen swap window from set states of +0.5 and -0.5 step) reads 0.093 at typical, 0.077 at slow, 0.113 at fast and 0.075 at cold on the extracted swap, and 0.1085 at fast on its schematic, against 0.1 (CI at commit 0181623). The column's own row reads 0.109 of a step in the typical conversion on the extracted core, against 0.05, and 0.028 on the schematic.

Cause
-----

- The comparator's kickback lands on whichever plate is the high-impedance one, P2 before the exchange and P1 after it, so the kick of the last PH2 before the window changes sign across it. This is about +10 mV in both set states (waveform of the block bench, typical).
- DB's own capacitance shares charge with the plate it is switched to, about 9 mV of a 100 mV state, which adds to the kick in the -0.5 step run.
- In the conversion the follower sources also move by V_R - V_S when the gates are exchanged, and the charge of their nodes (junctions and about 6.5 fF of wiring on each source in the drawn pair) passes through the follower drains into the integrator. This is the larger part of the column's figure, and it grows with the signal.

Fix
---

Not mended. The column's figure read 0.112 before the wiring of the pair was balanced (the source nets lost 0.1 to 0.8 fF in that step) and 0.109 in CI. A smaller follower drain and source (folded followers) and a comparator with less kickback are the remaining levers. Both rows stay in signoff/pending.
