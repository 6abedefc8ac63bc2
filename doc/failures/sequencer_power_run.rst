Sequencer power run gave no figure
==================================

The power bench runs the sequencer as sg13g2_stdcell transistors in a second ngspice process, fed with the decisions of the column run. That run stopped with "timestep too small" on node clk, at 3.0 us in a hand run and at 3.4 us in CI, so the power row had no figure.

Cause
-----

We ran the first 0.6 to 8 us of the deck with thirteen sets of solver settings and clock drive, one of them with every node saved (typical):

- At reltol 1e-3 the run went on, but took steps of 0.4 to 0.8 ns across each CLK edge. The enable flip-flops (test mode, NSEL) then changed state on falling edges, and the start of the conversion was never seen. The same flip-flop with the same feedback mux works in a deck of its own, so the gate-level netlist is not at fault. Its Verilog, run in Icarus on the kit's cell models, finished the conversion with the right count.
- At reltol 1e-4 the flip-flops behave, but the step collapsed at a rising CLK edge with 40 clock pins on the 100 Ohm source.

Fix
---

The deck keeps reltol at 1e-4, adds 0.1 fF on every node (cshunt), and drives the 40 clock pins through an sg13g2_buf_4, as a clock tree would. The buffer's current is counted in VDDD. The whole N = 128 conversion then completed with the column's count of 77, at 13.4 uW (hand run of the deck with the decisions of the typical column run). With 0.1 fF on every node but no buffer it also completed, at 12.0 uW. One run each is all that was done, so CI is the first repeat. The run takes about 24 minutes on one thread, so the power bench is allowed 50 minutes.
