Comparator decision after a large opposite decision
===================================================

The block bench of the drawn comparator feeds it from a copy of the integrator, P1 on a mirror diode node and P2 held only by C_INT. Its first version set the input 1 mV either side of the switching point found with a still input. Both 1 mV decisions then repeated the 0.5 V decision of the cycle before, at all four corners, on the extracted layout and at three corners on the schematic.

Cause
-----

After a 0.5 V step, C_INT couples the step into P1, which recovers with the time constant of the mirror's gate node, and the mirror output then moves P2 - P1 by about 0.17 mV/ns in the last 10 ns before the clock edge (typical, extracted, hand run). The preamplifier, with a time constant of about 12 ns, still shows the old decision at the edge. Wiring on the preamplifier outputs lengthens that time constant from about 6 ns to 9 ns; removing all of it from the extracted netlist did not make the first of the two decisions right.

Fix
---

The preamplifier rows were rearranged, which cut the wiring on PRE1 and PRE2 from 12.9 fF to 10.2 fF and balanced their couplings. The bench now finds the switching point of each 1 mV decision in the full sequence, with the same preceding 0.5 V decision, and sets the input 1 mV beyond it. Those points lie 2 to 7.5 mV from the still-input point, always towards the previous decision. The decision row is met at every corner on the extracted comparator, 6.96 ns at slow (``signoff run signoff/comparator.toml``, and the column's comparator row in CI at commit 0181623).
