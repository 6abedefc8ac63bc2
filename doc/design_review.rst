Design review findings
======================

The plan was reviewed before design work, and a second set of cases was read from the plan later. We keep each finding here with the run that covers it. Figures are from the schematic. "CI" means the ``signoff run`` of ``make test`` on a clean clone (commit d2bcacb, whose circuits and benches this revision keeps), and a named ``signoff sim`` command is a hand run of one bench with signoff's corner header. Findings R11 to R18, which came with the chop, are not built yet and stand in signoff/pending under ``chop`` and ``settling``.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covering run and figure
   * - R1 integrator flipped at the swap
     - blocks typ_count
     - C_INT plates exchanged, frozen and blanked window, PMOS plate switches
     - typ_count met at 77 (38 + 39) in CI. The swap_hold row reads 0.13 of a step and is pending. Most of it is charge of the last counted cycle still landing through the mirror, and the plate exchange itself moved the integrator by 7.5 mV (waveform of the typical run)
   * - R2 hold charge shared at the swap
     - risks model_agreement and test mode
     - 4 pF hold capacitors (the follower gate holds about 39 fF)
     - typ bench in CI, hold_shared_fraction 2.05%
   * - R3 sink and mirror mismatch
     - blocks testmode_error and model_offset
     - reference is the follower pair alone; the chop of mirror and sinks is the fix still to be built
     - testmode rows in CI, 40 samples at typ and slow: 31 of 80 samples over 1 count, worst 4.31. The estimate spreads 1.2 count sigma against 0.21 for the pair
   * - R4 PH1 settling
     - risks inl_typ
     - followers at gm/I near 21 /V
     - sweep bench in CI, T/tau 8.23 at slow, 8.07 at cold, 8.13 at typical, 8.28 at fast
   * - R5 VB carried signal current
     - risks inl_typ
     - replica bias, 40 uA
     - sweep bench in CI, VB excursion 1.64 mV at typical, 1.62 mV at slow, 1.68 mV at fast, 1.49 mV at cold
   * - R6 Vref,shift drift
     - risks the corner rows
     - replica at VREP = V_R - 1.0 V
     - sweep bench in CI, Vref,shift from the end-point slope 1.014 V at typical, slow and cold (the same five counts at each) and 1.004 V at fast
   * - R7 comparator offset
     - risks model_offset
     - 16 um2 preamplifier inputs
     - ``signoff sim signoff/column.toml comparator_offset --corner typ --samples 40``, stopped after 24 samples: sigma 3.5 mV, worst 6.7 mV, against a reference step of about 126 mV at the comparator (0.03 of a step)
   * - R8 pedestal times gain spread
     - risks model_offset
     - followers of 30 um2
     - waits for the model
   * - R9 fit quantization
     - risks model_offset
     - 161-point fit in the model
     - waits for the model
   * - R10 power and CI time
     - cosmetic
     - sequencer in a second ngspice process
     - power pending: 19.2 uW of VDDA from the column in CI, 13.4 uW from the stdcell sequencer in a hand run, whose run stopped in CI. CI time in the README
   * - S1 test mode judged against the whole path
     - risks testmode_error
     - the reference is the follower Vgs difference of the column's own devices; mirror and sink terms are not yet in the budget, and the chop is the fix
     - still open, testmode rows pending
   * - S2 no DRC, LVS or extracted run
     - blocks the drawn core
     - kind analog configurations with the layout
     - not built yet, pending under ``layout``
   * - S3 INT_RST and FREEZE moved in PH1
     - risks the offset
     - both change on the falling CLK edge
     - control_margin row met in CI, 4.77 ns
   * - S4 SWAP return
     - risks later conversions
     - SWAP returns at DONE
     - second_conversion and swap_idle rows met in CI: two successive conversions both read 77, and SWAP is low while the second frame samples
