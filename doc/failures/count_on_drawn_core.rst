Typical count on the drawn core
===============================

With the chop built, the schematic column reads 77 (39 + 38) in the typ bench. Once swap and vi_pair were simulated from their extracted layouts, the same conversion read 78 (39 + 39), above the 76 to 77 of typ_count, and it still does with the extracted comparator as well (CI at commit 0181623).

Cause
-----

We take the loop's own balance from the integrator voltage just before each PH1, fitted against the decision of that cycle over each half (62 cycles a half, typical). Its sum over both halves is the count that a conversion without windows would give, so it separates what happens in the counted cycles from what the frozen windows add.

- Schematic: balance 0.6081 and 0.6010, 77.38 counts. The windows add about 15 mV in all, and the count is 77.
- Drawn swap and vi_pair: balance 0.6112 and 0.6021, 77.65 counts, and the three windows add about 70 mV. The count is 78.

Two things in the drawn cells move the count.

- A constant charge in every SC cycle. A deck of the pair alone (one follower pair with both SC resistors clocked, drains on 0 V sources, VB from the replica, at 1.0 V and 0.5 V gate-referred and with PH1 held off, typical, nominal models) fits the charge per cycle as C_D X - delta. The schematic gives delta = 0.17 fC and the drawn cell 0.35 fC, because the wiring of CA and CB couples to PH1A, PH1B and PH2. With the PH1 switches narrowed from 0.6 um to 0.45 um, delta is -0.04 fC on the drawn cell, and the balance falls to 77.36.
- Charge moved in the frozen windows. At the swap each follower source moves by V_R - V_S, and at each chop window each sink drain moves from one follower source to the other. The charge of those nodes (follower source junctions, sink drains, exchange switches and about 6.5 fF and 4.8 fF of wiring on each) flows through the follower drains into the integrator. It is proportional to the signal, so it is a gain term, but at 0.5 V it adds about 0.3 count.

The sink current of the drawn vi_pair is also 5.6% below the schematic's (two 2 um halves against one 4 um device in the kit's model, at the same VBN). That lowers the count by about a quarter of a count, so a sink drawn as the schematic device would read higher still.

Attempts
--------

All three extracted, typical, ``signoff sim signoff/column.toml typ --corner typ``. Attempt 1 ran on commit 91afd84 (swap and vi_pair extracted), attempts 2 and 3 on copies of commit 620c537 (all three drawn cells extracted) with only the switch changed:

1. As first drawn: balance 77.65, count 78.
2. PH1 switches of 0.45 um (delta -0.04 fC): balance 77.36, count 78.
3. PH2 switches of 1.2 um instead: balance 77.42, count 78.

Attempt 2 is kept, because it nulls the constant charge of the drawn cell. What remains is the sink's channel-length modulation (about 0.24 count, its drain follows the follower source) and the window charge. A cascode on each sink would remove the first, but needs a bias line that the column does not have. The row stays in signoff/pending until then.
