PIGSAC column ADC
=================

PIGSAC converts the reset and signal levels of one pixel column of a CMOS image sensor into a count. It is a first-order incremental delta-sigma converter on IHP SG13G2: 3.3 V sg13_hv devices carry the analog path, and a 1.2 V sg13g2_stdcell sequencer counts the decisions. The reset and signal samples drive an NMOS source-follower pair whose sources are loaded by switched-capacitor resistors, so that each follower delivers a charge per cycle that follows its held level. The reference path is gated off by the comparator whenever the integrator has gone too far, and the count is the number of counted cycles in which it was gated off.

Halfway through the conversion the two paths are exchanged (the swap), so that the mismatch of the follower pair enters the two halves with opposite signs and cancels in the count. Inside each half the two mirror devices and the two bias sinks are exchanged at N/4 and back at 3N/4 (the chop), so that their mismatch cancels within the half. In test mode the two halves are counted apart, and (C1 - C2)/2 measures the follower pair's offset, which the production tester uses to screen vertical streaks.

Transfer function
-----------------

The count is

    count = (Vdiff + 0.1 V) / Vref,shift x N,   one LSB = Vref,shift / N

with Vdiff the reset level less the signal level, the 0.1 V pedestal added to the reset sample by the bench, and Vref,shift of 1.0 V set by the replica bias through VREP. The replica follower in pigsac_bias copies the reference follower's Vgs, so Vref,shift is the held reset level less VREP. VREP is therefore held 1.0 V below the held reset level: the reset level plus the 0.1 V pedestal, less 1.0 V, which is 1.3 V for a 2.2 V reset. pigsac_bias takes a 40 uA reference current into VBN. The column runs of this datasheet use these values. N is 128, 256 or 1024 counted cycles. A conversion takes N + 8 cycles of 100 ns: a start blank of two cycles, then four quarters of N/4 counted cycles with a frozen, blanked window of two cycles between each pair of quarters.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VDDD, VSS
     - supply
     - 3.3 V, 1.2 V, 0
     - analog supply, logic supply, ground
   * - PIX
     - in
     - 1.4 to 2.2 V
     - column line
   * - SHR, SHS
     - in
     - 3.3 V
     - sample pulses for the reset and the signal level
   * - VPED
     - in
     - 0 to 0.1 V
     - bottom plate of the reset hold capacitor, stepped after SHR opens to add the pedestal
   * - PH1, PH2
     - in
     - 3.3 V
     - two-phase non-overlapping clocks, 10 MHz
   * - CLK
     - in
     - 1.2 V
     - sequencer clock, 10 MHz, rising with PH1
   * - VB, VBN, VBC
     - in
     - bias
     - switched-capacitor bottom level, sink gate and cascode gate, from pigsac_bias
   * - RST_N, START, TEST, NSEL[1:0]
     - in
     - 1.2 V
     - reset, conversion start, test mode, N = 128 (00), 256 (01) or 1024 (1x)
   * - COUNT[10:0]
     - out
     - 1.2 V
     - count; in test mode the second-half count C2
   * - C1[10:0]
     - out
     - 1.2 V
     - first-half count
   * - DONE
     - out
     - 1.2 V
     - end of conversion, high until the next start or reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - analog supply VDDA
     - 3.0 to 3.6 V
   * - logic supply VDDD
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - clocks
     - 10 MHz, PH1 about 45 ns, PH2 about 45 ns, 5 ns non-overlap, 1 ns edges
   * - input differential Vdiff
     - 0 to 0.8 V, reset level up to 2.2 V

The four corners of the verification are typ (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, 85 C), fast (ff, 3.6 V, 1.32 V, -20 C) and cold (ss, 3.0 V, 1.08 V, -20 C).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Simulated from
   * - sample_hold
     - transmission gates onto two 4 pF cap_cmim hold capacitors
     - schematic
   * - swap
     - transmission gates from the held levels to the follower gates and from the follower drains to the integrator plates, up-shifters for SW, CH, IR and FRZ
     - extracted layout, 1380 um2
   * - vi_pair
     - followers of 20 um / 1.5 um in an ABBA row, a 10 um / 0.5 um cascode on each follower source, 4 um / 25 um sinks exchanged between the two cascode sources, C_D of 108 fF with PH1 and PH2 switches
     - extracted layout, 962 um2
   * - feedback
     - PMOS mirror of 7 um / 6 um with its drain exchange, 0.25 pF C_INT with its reset switch, PH1 gating by the decision
     - schematic
   * - comparator
     - NMOS-input preamplifier, StrongARM latch, SR latch and down-shifter to 1.2 V
     - extracted layout, 1439 um2
   * - pigsac_bias
     - VBN from 40 sink copies at the bench's 40 uA, VBC from a 4 uA mirror branch, and VB from 40 copies of the follower with its cascode and sink, their drain held near the reference follower's drain-source voltage by a copy of the mirror device and a follower-copy diode; on its own supply, outside the power row
     - SPICE, bench block of the later eight-column bias
   * - pigsac_seq
     - sequencer and 11-bit counter in SystemVerilog, mapped to sg13g2_stdcell
     - RTL in the column runs, stdcell transistors in the power run, routed by the stock OpenROAD flow

Results
-------

Each figure names its run. "CI" is the ``signoff run`` of ``make test`` on a clean clone of commit 2e050a0, with swap, vi_pair and comparator simulated from their extracted layouts ("extracted") and sample_hold and feedback from their schematics with estimated wire loads. "Model" figures come from the Python model in pigsac/model, with its parameters from block benches at the same corner and seed. A named ``signoff sim`` command is a single bench run by hand with signoff's corner header on the same netlists.

Transfer and linearity, N = 128, transistors (CI, extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - Limit
   * - counts at Vdiff 0, 0.2, 0.4, 0.6, 0.8 V
     - 14, 39, 64, 89, 114
     - 14, 39, 64, 89, 114
     - 14, 39, 65, 90, 114
     - 14, 39, 64, 89, 114
     -
   * - INL against the corner's end-point line
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - 0 LSB
     - 2 LSB at typ, 3 LSB at every corner
   * - gain error, read from counts (one count in 100, about 1%)
     - -2.34%
     - -2.34%
     - -2.34%
     - -2.34%
     - 15%
   * - VB excursion over the sweep
     - 1.72 mV
     - 1.73 mV
     - 1.74 mV
     - 1.63 mV
     -
   * - PH1 settling of the signal follower, T/tau
     - 7.56
     - 7.35
     - 7.75
     - 7.79
     -

The count at Vdiff = 0.5 V below a 2.2 V reset reads 77 (39 + 38) at typ (CI). The loop's systematic shift is 0.00 count at that input by the balance bench (doc/count_budget.rst).

Drawn blocks, each in its own configuration on its extracted layout (CI):

.. list-table::
   :header-rows: 1

   * - Figure
     - worst
     - Limit
   * - comparator decision, 1 mV past its switching point, Q_L loaded by a buf_1 input
     - 7.14 ns at slow
     - 20 ns
   * - follower source settling in PH1, T/tau
     - 8.61 at slow
     - 7 or more
   * - swap: follower gate against its new hold node after the window
     - 0.0015 mV at slow
     - 2 mV
   * - swap: integrator change across the window from set states, share of the step measured in the same run
     - 0.091 at slow (0.067 to 0.091 over the corners)
     - 0.1 of a step

Column figures at typical (CI, extracted unless said):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - reference step at the comparator, measured in the conversion
     - 153.6 mV
     -
   * - integrator change across the swap window in a conversion
     - 0.111 of a step, open
     - 0.05
   * - integrator settling after the latch edge
     - 10.1% of a step (typ bench), 15.4% at slow and 9.5% at cold (settle bench), open
     - 2%
   * - follower sources above the level where the cascoded sink loses 1% of its current, in PH1
     - 0.257 V at slow, 0.254 V at cold (settle bench)
     - 0.1 V or more
   * - hold charge shared with the follower gates at the swap
     - 2.13%
     -
   * - INT_RST and FREEZE edges to the nearest PH1 edge
     - 4.93 ns
     - 2 ns or more
   * - count change over two successive conversions
     - 0 (77 and 77)
     - 1
   * - noise at N = 1024, estimate from .noise
     - 0.050 LSB rms
     - 0.5 LSB (stretch)
   * - one N = 128 conversion in ngspice, one thread, on a loaded machine
     - 105 s
     -

Test mode, N = 256, dark pixel, 40 mismatch seeds at typ and 40 at slow (CI, extracted). The reference is the offset of the follower pair alone from its DC bench, in counts of a 128-cycle half:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - worst |(C1 - C2)/2 - pair offset|
     - 0.48
     - 0.56
     - 1
   * - seeds with the wrong sign where the offset exceeds 1
     - 0
     - 0
     - 0
   * - pair offsets over the 40 seeds
     - -0.71 to +0.68
     - -0.69 to +0.69
     -
   * - follower A's threshold raised by three counts: estimate and pair offset
     - -3 and -2.99
     -
     - 1

The three seeds with the largest pair offset are 36, 35 and 10 at both corners, and every seed holds.

Sequencer (CI):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - mismatches of the self-checking testbench against its reference model, every N, both modes, restarts and resets in and around each window
     - 0
     - 0
   * - output bits still unknown after reset, Icarus
     - 0
     - 0
   * - routed by the stock OpenROAD flow: worst slack over the slow and fast Liberty corners with a 5% derate
     - 0.123 ns (hold, fast)
     - 0 or more
   * - detailed-route violations
     - 0
     - 0

Power per column, one N = 128 conversion at Vdiff = 0.5 V, with the sequencer as sg13g2_stdcell transistors in a second ngspice run fed with the column's decisions. The specification holds power at typical only. The power row leaves out the bias generator (pigsac_bias), which has a supply of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ (CI)
     - Limit
   * - VDDA
     - 24.00 uW
     -
   * - sequencer and counter, VDDD
     - 14.16 uW
     -
   * - column VDDD
     - 0.03 uW
     -
   * - total
     - 38.20 uW
     - 50 uW
   * - bias generator, its own supply (VBIAS with the 40 uA reference, and VREP)
     - 287.7 uW
     - not in the row

The slow, fast and cold power figures of the column before the cascodes (30.89, 46.78 and 30.32 uW, hand runs at commit 015bf63) were not run again.

Model
-----

The model (pigsac/model) runs the loop cycle by cycle as the sequencer does, with each follower's threshold, beta and body effect, C_D of each side, the sinks and the mirror in both chop states, the swap with the state it loses and the step it leaves, the hold charge shared at the swap, VB's source impedance, the comparator's offset and kick, and kT/C noise from seeded draws. Its parameters come from four block benches (benches/model_*.sp) run through the corner header and the drawn netlist of the same corner and seed, once with mismatch and once without. The offset is the intercept of a 161-point line from 0 to 0.8 V at N = 1024, less that of the mismatch-free model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - residual column offset after the swap, worst of 40 seeds, N = 1024
     - 0.47 LSB (seed 27); standard deviation of the signed offsets 0.20 LSB
     - 1 LSB
     - CI, model bench, typ
   * - offset with the swap held off (chop kept)
     - up to 5.68 LSB; standard deviation of the signed offsets 2.46 LSB
     - printed
     - CI, model bench, typ
   * - offset with neither swap nor chop
     - up to 35.2 LSB
     - printed
     - CI, model bench, typ
   * - model against transistor counts over the N = 128 sweep
     - 1 count at every corner
     - 2 counts
     - CI, sweep bench
   * - model INL at N = 1024 against the end-point line
     - 3.08 LSB (typ)
     - 2 LSB (stretch)
     - CI at typ; doc/failures/model_inl.rst

The model's INL at N = 1024 misses its stretch row. It is the follower's body effect across the 0.8 V range (doc/failures/model_inl.rst). This has not been checked against a 1024-cycle transistor sweep, which is too long for a run here.

Open items
----------

These rows are not met and are listed in signoff/pending, each with its note in doc/failures/:

- swap_hold of the column reads 0.111 of the measured step against 0.05 (swap_hold_drawn.rst).
- settling reads 15.4% of the measured step at slow and 9.5% at cold against 2% (integrator_settling.rst).
- The model's INL at N = 1024 reads 3.08 LSB against its stretch row of 2 LSB (model_inl.rst). A stretch row gates nothing.

Kit cells on transistors at the column's sequencer boundary (design review R26) are open and listed as R26, because they lost control edges in the column runs (boundary_bridge_edges.rst).

Curves
------

The plots in doc/datasheet/ are generated by doc/plots.py from the bench logs of the CI run (``python3 doc/plots.py build/signoff/column/spec build/signoff/comparator/spec doc/datasheet``). ``--power RUNS/spec`` adds the power of other corners, with RUNS the output folder of ``signoff sim signoff/column.toml power --corner slow,fast,cold --out RUNS``; those runs were not made for the present column.

.. figure:: datasheet/counts_vs_vdiff.png

   Count against Vdiff at N = 128 at the four corners, transistors with the drawn core (CI, sweep bench), and the ideal (Vdiff + 0.1 V) / 1.0 V x N.

.. figure:: datasheet/model_offsets.png

   Column offset at N = 1024 over the 40 mismatch seeds at typical, model, after the swap and with the swap held off (CI, model bench). The dashed lines are the 1 LSB limit.

.. figure:: datasheet/testmode_estimate.png

   Test-mode estimate (C1 - C2)/2 against the follower-pair offset from the DC bench, 40 seeds at typ and 40 at slow, transistors with the drawn core (CI, testmode bench). The dashed lines lie 1 count from equality.

.. figure:: datasheet/power_decision.png

   Power per column at typical (CI, power bench) and the extracted comparator's decision time for a 1 mV overdrive at each corner (CI, signoff/comparator.toml).

Layout
------

.. figure:: swap_layout.png

   swap, 1380 um2, DRC clean and LVS matched (CI).

.. figure:: vi_pair_layout.png

   vi_pair, 904 um2: followers, sinks and C_D halves each in an ABBA arrangement, the switch row mirrored about the centre line (CI).

.. figure:: comparator_layout.png

   comparator, 1439 um2, common-centroid input pair (CI).
