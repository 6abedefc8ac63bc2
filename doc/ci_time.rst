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

Changes after commit 15d5b8d
----------------------------

4. Block fits without mismatch are shared by the benches of one signoff run. At typ the model bench's twin, the inl bench and the model part of the sweep fit the same parameters (in the CI run at 15d5b8d the inl bench printed every ``model_*`` figure equal to the ``nominal_*`` figures of the model seeds, and the cell files of the two benches differ only in their comment line). The fit is kept two levels above each bench's own folder, in build/signoff/column/spec, which signoff empties at every run. Its key holds the header and the netlist without comment lines and without the seed option, the temperature and every source that the fit reads. A header with mismatch sections never takes a stored fit, because each seed draws its own devices.
5. A model seed that finds the twin's fit under way runs its own block benches first and waits on the lock only then. In the run at 15d5b8d a model seed took 165 s on average for about 128 s of its own work, because the seeds that started while the first one fitted the twin waited for it with their run slots idle.
6. The three pair decks of a test-mode seed run side by side. Alone they take about 12 s each. The forced bench, which signoff starts among the last rows, spent 53 s on them in the CI run at 15d5b8d and 18 s side by side in a hand run (``signoff sim signoff/column.toml forced --corner typ``, every figure as in that CI run), and the forced fault run, which ends CI, gains as much.

With changes 4 to 6 the CI run of commit ba8acc3 (fresh clone, empty HOME, the same machine) ended with exit 0 in 6519 s: the column 6461 s (its rows 6178 s, its fault runs 281 s), and beside it comparator 549 s, swap 310 s and vi_pair 60 s. The column's 25 figures and every printed figure of the 80 test-mode seeds and the 40 model seeds equal those of the run at 15d5b8d. The model seeds took 5209 core-seconds against 6611, the inl bench 3 s against 174 s, and the rows ended 527 s sooner. Part of the gain is the machine: the test-mode samples, whose work did not change, ended 155 s sooner than in the run at 15d5b8d.

Cause of the collapse at the latch
----------------------------------

With ``set ngdebug`` the CI deck of typical seed 14 at reltol 3e-3 (CI run at commit 24240e2) reported "non-convergence, node xcolumn.xpair.cb is nan" at every try until the step collapsed at 2.55366 us, 53.7 ns into a cycle, with the comparator latch halfway through its regeneration. The NaN is in the kit's transistor model:

- PSP103 (libs.tech/verilog-a/psp103/PSP103_module.include, noise block) contributes ``I(NOIR) <+ V(NOIR) / mig`` and ``ddt(CGeff * V(NOIC))`` in every analysis, and computes mig and CGeff from the bias when the induced-gate-noise switch SWIGN is 1, as in the kit's model cards. V(NOI) is zero outside a noise analysis, so a NaN of mig or CGeff at some bias puts NaN into the matrix with no current to show for it, at every step size.
- With a copy of the kit's model files outside the project in which only swign was 0, seeds 14 and 16 ran through the points where they collapse at 3e-3 (2.55 us and 0.153 us). Seed 11's collapse during the supply ramp (26.6 ns) stayed, so the ramp collapses have another cause.
- gmin 1e-10, itl4 100, a 10 ps sequencer delay and rshunt 1e12 did not move seed 14's collapse. 1 GOhm from every node to ground (rshunt 1e9), 1 fF on every node, the default solver in place of KLU, xtrtol 1, maxord 1 or chgtol 1e-16 each carried one seed past its point, by moving the trajectory off the bias where the NaN sits, and 1 GOhm would draw nanoamperes from the held levels.

The benches simulate the kit's models as signoff's corner headers name them, so the project does not switch swign off. A model card with SWIGN = 0 for transient runs, or a guard against the NaN in the model, would let the test-mode conversions run at 3e-3 and would remove most repeats at 1e-3. That is a question for the kit.

Tried and not taken
-------------------

Reltol 3e-3 for the test-mode and forced conversions, which read only the two counts and the held levels (commit 24240e2, reverted):

- Hand runs of 17 of the CI run's seeds on copies of its decks, 8 at a time. 13 completed (typ seeds 1, 17, 18 and 30, slow seeds 7, 18, 20, 30, 32, 33, 34 and 40, and the forced copy), each with the counts of the CI run, with held levels within 0.10 mV (V_R) and 0.34 mV (V_S). A conversion took 228 s against 337 s at 1e-3 (typ seed 5) and 215 s against 316 s (slow seed 1). Four typical seeds collapsed (12, 24, 32 and 33).
- In the CI run started on that commit, 8 of the first 16 typical seeds collapsed at 3e-3 and were repeated at 1e-3, four of them after 11 to 19 us of the 30 us conversion. By the collapse times, the lost runs took back about 60% of what the looser solver saved at that corner; at slow, where none of eight hand runs collapsed, it would have saved about a third. The seven seeds that completed at 3e-3 read the counts of the CI run at 27f15e3, with test-mode errors within 0.0002 count. The run was stopped after 22 minutes. A solver at which half the typical runs collapse was not kept.
- With itl4 = 40 the same eleven typical seeds collapsed, at the same times where those were known. Without KLU, 6 of 12 collapsed (seeds 3, 5, 6, 11, 14 and 33; seed 5 had completed with KLU), and the others took 264 s to 290 s.
- The collapses fall 53.2 to 54.5 ns into a cycle, just after PH2 rises and the comparator latches, or in the first 20 ns of the supply ramp.

- The test-mode conversions at truncation tolerance 5 (``set xtrtol=5``, hand runs on copies of the CI decks at 15d5b8d): the same counts, held levels within 0.12 mV and 10% to 16% less time (typical seeds 1 to 4 took 392 s against 440 s at 3, side by side), but typical seeds 5, 6, 12 and 33 of ten collapsed at the latch, and 5 and 6 complete at 3. At 7 the conversion took 28% fewer time points and typical seeds 2 and 5 of seven collapsed.
- A repeat at reltol 1e-3 without KLU in place of 1e-4 carried typical seed 12 past its collapse in 337 s, but seeds 17 and 33 collapsed during the supply ramp at the same times as with KLU, so the repeat stays at 1e-4.
- The model's swap deck at reltol 3e-4 (``signoff sim signoff/column.toml model --corner typ --samples 4``): seed 1's residual offset moved by 0.009 LSB and its swap step by 15 uV. Not taken, since every model figure would move for a saving of about 15 core-minutes.
- A 5 ns step limit in the pair decks in place of 1 ns moved the charges by 0.03% and saved no time.

Hand runs of the typ seed 5 test-mode deck of the CI run (8 at a time, 329 s at the deck's own setting), unless another deck is named:

- Trapezoidal integration: 258 s, with the same counts and held levels within 0.06 mV, but three of eight decks (typ seed 12, slow seed 40 and the forced copy) collapsed with the time step too small; the other five were stopped.
- The three clocks as behavioural sources, without the breakpoints of pulse sources: two of four decks collapsed (at 2.80 us and 5.55 us); the other two were stopped.
- abstol 1e-10, vntol 1e-5, both, maxord 3, a 10 ns maximum step or no KLU: 320 s to 341 s.
- itl4 at 6, 20 and 50, and 20 with abstol 1e-10 and vntol 1e-5: 1% to 7% further than the deck's own setting after four minutes; stopped there.
- reltol 2e-3: collapsed at 3.35 us. 5e-3: 233 s, with the counts of 3e-3.
- reltol 1e-4 in the three pair decks of the test-mode bench, whose charges give the pair offset: over the first seven slow seeds the offset differed from the CI run's by up to 0.47 mV (0.06 LSB of a 128-cycle half), so the pair decks keep 1e-5. The same script was not run at 1e-5.

In mid-conversion ngspice takes about 130 time points a cycle at 1e-3, and most lie in the few nanoseconds after each of the twelve corners of the PH1, PH2 and CLK ramps, where the steps fall to 0.01 to 0.1 ns (time points of one cycle at 15 us, typ seed 5).
