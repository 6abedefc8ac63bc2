Column run stopped at the fast corner
=====================================

In the CI run of commit 9ee6fc6 on a clean clone (schematic), the 0.2 V point of the sweep at the fast corner stopped with "timestep too small" 12.8 us into the conversion, so the corner rows of the sweep had no figure at fast. The other three corners completed.

Cause
-----

The same deck, rerun alone by hand with ngspice, stops at the same time, so it is not a load effect. Small changes of the solver each let it complete with the same count of 40 (19 + 21): 0.1 fF on every node (cshunt), the default solver in place of KLU, or reltol 5e-4. We read this as the step control of the sg13_hv PSP models meeting a switching edge, as the kit notes describe, and not as a fault of the circuit.

Fix
---

The column decks now carry cshunt=1e-16, which is small against the 5 fF wire estimates. A run that still stops with a collapsed time step is repeated once at reltol 1e-4 without KLU, and the repeat is named in the bench's error output and in its own log (NAME_retry.log). Any other failure, or a second collapse, still ends the bench. In the CI run of commit d2bcacb every sweep point completed, and one of the 95 column runs (fast, 0.6 V) needed the repeat.

Cause of the collapses in mid-conversion
----------------------------------------

The collapses that fall about 53.5 ns into a cycle, as the comparator latches, come from a NaN in the kit's PSP103 model: ngspice reports the SC capacitor node of follower B (xcolumn.xpair.cb) as NaN at every try, and with the induced-gate-noise switch swign at 0 in a copy of the kit's model files the same decks ran through. The benches keep the kit's models as signoff names them, so a collapsed run is still repeated at reltol 1e-4. The runs are in doc/ci_time.rst. The collapses during the 50 ns supply ramp at the start are not explained by it.
