Test-mode error budget
======================

In test mode the column converts a dark pixel at N = 256, resets C_INT at the swap, and reports C1 (first half) and C2 (second half). The estimate (C1 - C2)/2 is held to the pair offset from the follower-pair DC bench within 1 count of a 128-cycle half (testmode_error), and must not take the other sign when the pair offset exceeds 1 count (testmode_sign).

We split the error into its terms with a continuous estimate. The integrator voltage just before each PH1, fitted against the decision of that cycle over each half, gives the fraction f at which the loop balances, and 64 (f1 - f2) is the estimate without the quantization of the two counts. All runs are typical, with swap, vi_pair and comparator simulated from their extracted layouts (the drawn core); sample_hold and feedback are schematics.

.. list-table::
   :header-rows: 1

   * - term
     - budget (count)
     - measured (count)
     - run
   * - quantization of the two independent halves
     - 0.5
     - 0.51 at most, between (C1 - C2)/2 and the continuous estimate over eight seeds
     - ``signoff sim signoff/column.toml testmode --corner typ --samples 8 --seed 3`` at commit ed7652d
   * - hold-gate charge sharing at dark
     - 0.13
     - +0.145, the mean of continuous estimate less pair offset over the same eight seeds (0.13 to 0.16); +0.141 on the column without mismatch. The typ bench reads 2.17% shared at the swap, which predicts 0.14
     - the eight seeds above; a test-mode conversion of the mismatch-free column (hand run with the benches' own conversion deck)
   * - chop residue of mirror and sinks
     - 0.1
     - 0.007, with the mirror ratio and one sink each raised by 1.2% (twice their sigma) through 2 mV gate sources
     - two hand runs of the test-mode conversion on the drawn core, with and without the forced errors
   * - pair bench against conversion
     - 0.1
     - 0.015 spread of continuous estimate less pair offset about its mean over eight seeds; the forced copy reads -2.81 continuous against -3.00 from its pair bench, 0.05 after the charge-sharing term
     - the eight seeds above; ``signoff sim signoff/column.toml forced --corner typ`` (schematic)
   * - comparator offset
     - 0.02
     - inside the 0.015 spread of the eight seeds, which carry the comparator's mismatch; both halves start from reset and see the same threshold, so it cancels to first order
     - the eight seeds above

The eight seeds give errors of 0.12 to 0.37 count and no sign error. The sum of the measured terms is about 0.67 count, against the limit of 1.

In CI at commit 0181623 (drawn core) the 40 seeds at typical and the 40 at slow held, worst error 0.39 and 0.49 count, with no sign error. Each sample runs on its own, so the ranks are taken from the CI output afterwards. The three largest pair offsets are the same seeds at both corners:

.. list-table::
   :header-rows: 1

   * - seed
     - pair offset, typ / slow (count)
     - estimate, typ / slow
     - error, typ / slow
   * - 36
     - +0.80 / +0.81
     - +0.5 / +0.5
     - 0.30 / 0.31
   * - 24
     - -0.78 / -0.78
     - -0.5 / -0.5
     - 0.28 / 0.28
   * - 33
     - +0.62 / +0.61
     - +0.5 / +0.5
     - 0.12 / 0.11

The pair bench and the conversion are two ngspice runs. The kit draws each device's mismatch when its instance is expanded, in netlist order, so the follower pair is the first instance of the column and of the pair deck, and both draw the same values for it. Before that change the two runs of one seed drew different pairs, and the estimate did not follow the pair offset at all (eight seeds at commit a5e59d8, worst error 0.93 count).
