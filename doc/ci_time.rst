CI time on the 8-core machine
=============================

The CI run of commit 27f15e3 took 8034 s on an 8-core 2.0 GHz Xeon, over the 120 minutes that CI has. The column's specification rows took 114 minutes, its three fault runs 8.3 minutes after them, and the three block configurations 9.4 minutes one after the other at the end. Every run named here simulates the column with swap, vi_pair and comparator from their extracted layouts and sample_hold and feedback from their schematics, as CI does. The column's runs held 882 core-minutes (first to last file written in each run folder of that CI run):

.. list-table::
   :header-rows: 1

   * - bench
     - core-minutes
     - what the row locks
   * - testmode (40 seeds at typ and at slow)
     - 514
     - 80 conversions at N = 256
   * - model (40 seeds)
     - 197
     - 40 seeds
   * - sweep (four corners)
     - 79
     - five conversions at N = 128 a corner
   * - power
     - 51
     - one run
   * - twice, settle, forced, comparator, flow, typ, inl
     - 41
     -

A test-mode seed spent about 90% of its time in the conversion and the rest in its three pair decks; three of the 80 conversions collapsed at reltol 1e-3 and were repeated at 1e-4. A model seed spent 105 s on its own block decks, 134 s on the mismatch-free twin and about 36 s in the model's sweeps.

What was changed
----------------

1. The mismatch-free twin of the model bench is fitted once per corner and run, and kept in the bench's run folder, which signoff empties at each run (benches/model_blocks.py). The 40 seeds of the CI run printed the same ``nominal_*`` figures to the last digit, because without the mismatch sections the seed option draws nothing. A hand run of seeds 1 to 3 (``signoff sim signoff/column.toml model --corner typ --samples 3``) printed every figure as the CI run did.
2. The model's conversion loop rounds each gate level once, not on every cycle: the sweeps take a third of the time, with the same counts as before (three seeds, the three variants of the model bench and two parameter sets, compared with the code of commit b20c2dc).
3. ``make signoff`` starts the block configurations beside the column's.

With these three changes the CI run of commit 15d5b8d (fresh clone, empty HOME, the same machine) ended with exit 0 in 7161 s: the column 7111 s (its rows 6705 s, its fault runs 405 s), and the three blocks beside it (comparator 522 s, swap 338 s, vi_pair 62 s). The column's 25 figures, the counts, errors and pair offsets of all 80 test-mode seeds and every printed figure of the 40 model seeds equal those of the run at 27f15e3. Its test-mode conversions took 5.9 to 7.4 minutes against 5.0 to 5.5 in the middle of the run at 27f15e3, so the machine ran about a fifth slower; the run fits the 120 minutes by under a minute.

Tried and not taken
-------------------

Reltol 3e-3 for the test-mode and forced conversions, which read only the two counts and the held levels (commit 24240e2, reverted):

- Hand runs of 17 of the CI run's seeds on copies of its decks, 8 at a time. 13 completed (typ seeds 1, 17, 18 and 30, slow seeds 7, 18, 20, 30, 32, 33, 34 and 40, and the forced copy), each with the counts of the CI run, with held levels within 0.10 mV (V_R) and 0.34 mV (V_S). A conversion took 228 s against 337 s at 1e-3 (typ seed 5) and 215 s against 316 s (slow seed 1). Four typical seeds collapsed (12, 24, 32 and 33).
- In the CI run started on that commit, 8 of the first 16 typical seeds collapsed at 3e-3 and were repeated at 1e-3, four of them after 11 to 19 us of the 30 us conversion. By the collapse times, the lost runs took back about 60% of what the looser solver saved at that corner; at slow, where none of eight hand runs collapsed, it would have saved about a third. The seven seeds that completed at 3e-3 read the counts of the CI run at 27f15e3, with test-mode errors within 0.0002 count. The run was stopped after 22 minutes. A solver at which half the typical runs collapse was not kept.
- With itl4 = 40 the same eleven typical seeds collapsed, at the same times where those were known. Without KLU, 6 of 12 collapsed (seeds 3, 5, 6, 11, 14 and 33; seed 5 had completed with KLU), and the others took 264 s to 290 s.
- The collapses fall 53.2 to 54.5 ns into a cycle, just after PH2 rises and the comparator latches, or in the first 20 ns of the supply ramp.

Hand runs of the typ seed 5 test-mode deck of the CI run (8 at a time, 329 s at the deck's own setting), unless another deck is named:

- Trapezoidal integration: 258 s, with the same counts and held levels within 0.06 mV, but three of eight decks (typ seed 12, slow seed 40 and the forced copy) collapsed with the time step too small; the other five were stopped.
- The three clocks as behavioural sources, without the breakpoints of pulse sources: two of four decks collapsed (at 2.80 us and 5.55 us); the other two were stopped.
- abstol 1e-10, vntol 1e-5, both, maxord 3, a 10 ns maximum step or no KLU: 320 s to 341 s.
- itl4 at 6, 20 and 50, and 20 with abstol 1e-10 and vntol 1e-5: 1% to 7% further than the deck's own setting after four minutes; stopped there.
- reltol 2e-3: collapsed at 3.35 us. 5e-3: 233 s, with the counts of 3e-3.
- reltol 1e-4 in the three pair decks of the test-mode bench, whose charges give the pair offset: over the first seven slow seeds the offset differed from the CI run's by up to 0.47 mV (0.06 LSB of a 128-cycle half), so the pair decks keep 1e-5. The same script was not run at 1e-5.

In mid-conversion ngspice takes about 130 time points a cycle at 1e-3, and most lie in the few nanoseconds after each of the twelve corners of the PH1, PH2 and CLK ramps, where the steps fall to 0.01 to 0.1 ns (time points of one cycle at 15 us, typ seed 5).
