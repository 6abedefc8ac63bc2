Design review findings
======================

The plan was reviewed before design work, a second set of cases was read from the plan later, and a third round (R11 to R18) came from the first transistor column and its waveforms. R19 came from the runs of the drawn swap, and R20 to R31 from a review of the drawn column of commit f17d6ae, its waveforms and runs at inputs and seeds that CI does not run. We keep each finding here with the run that covers it. R1 to R10 and S1 to S4 quote the CI run of the unchopped column (the ``signoff run`` of ``make test`` on a clean clone of commit d2bcacb, schematic). R11 to R18 quote the chopped column, with swap, vi_pair and comparator simulated from their drawn layouts where it says "drawn". A named ``signoff sim`` command is a hand run of one bench with signoff's corner header.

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
     - replica bias with its gate at VREP, at the level that the datasheet's transfer function gives
     - sweep bench in CI, Vref,shift from the end-point slope 1.014 V at typical, slow and cold (the same five counts at each) and 1.004 V at fast
   * - R7 comparator offset
     - risks model_offset
     - 16 um2 preamplifier inputs
     - ``signoff sim signoff/column.toml comparator_offset --corner typ --samples 40``, stopped after 24 samples: sigma 3.5 mV, worst 6.7 mV, against a reference step of about 126 mV at the comparator (0.03 of a step)
   * - R8 pedestal times gain spread
     - risks model_offset
     - followers of 30 um2
     - model_offset: worst residual offset after the swap 0.67 LSB over 40 seeds at typical, the model carrying each follower's threshold, beta and body effect (CI at commit 015bf63, drawn core)
   * - R9 fit quantization
     - risks model_offset
     - 161-point fit in the model
     - model_offset uses the 161-point fit for each seed and for the mismatch-free model. tests/test_model.py shifts an ideal loop by up to 1 LSB and holds the 161-point fit within 0.15 LSB of the shift, where 5 points leave more (0.39 LSB worst over 40 shifts, 0.16 with 41 points and 0.11 with 161, a hand run of the same loop)
   * - R10 power and CI time
     - cosmetic
     - sequencer in a second ngspice process
     - power row met: 37.78 uW at typical (23.57 uW VDDA, 14.18 uW sequencer) in CI at commit 015bf63, once the sequencer deck ran with a 1 ns step limit (doc/failures/sequencer_power_run.rst). CI took 6077 s at that commit, above the 75-minute aim: the 80 test-mode conversions and the 40 model seeds fill the cores, and the power bench's 38-minute sequencer run starts after them
   * - S1 test mode judged against the whole path
     - risks testmode_error
     - the reference is the DC-bench offset of the follower pair alone (R18), and the chop removes mirror and sinks from the estimate (R11)
     - testmode rows, see R11
   * - S2 no DRC, LVS or extracted run
     - blocks the drawn core
     - swap, vi_pair and comparator drawn in Magic, each with a kind analog configuration, and simulated from their layouts in the column
     - DRC 0 and LVS match on all three, pair_settling and decision met at every corner on the extracted layouts, swap_hold missed at fast (R17), all in CI at commit 0181623 (``signoff run signoff/BLOCK.toml``)
   * - S3 INT_RST and FREEZE moved in PH1
     - risks the offset
     - both change on the falling CLK edge
     - control_margin row met in CI, 4.77 ns
   * - S4 SWAP return
     - risks later conversions
     - SWAP returns on the falling CLK edge after DONE rises
     - second_conversion and swap_idle rows met in CI: two successive conversions both read 77, and SWAP is low while the second frame samples
   * - R11 mirror and sink mismatch in test mode
     - blocks testmode_error
     - mirror drains and sinks exchanged at N/4 and 3N/4 in frozen, blanked windows (CHOP from the sequencer, non-overlapping CH_H and CH_HB from the swap)
     - testmode_error and testmode_sign met over 40 seeds at typical and 40 at slow in CI at commit 0181623 (drawn): worst error 0.39 and 0.49 count, no sign error, pair offsets -0.78 to +0.81 count. Before CI, ``signoff sim signoff/column.toml testmode --corner typ --samples 8 --seed 3`` (drawn core, commit ed7652d) held all eight seeds with errors of 0.12 to 0.37 count; the chop leaves 0.007 count of a mirror and a sink each off by twice their sigma (doc/testmode_budget.rst)
   * - R12 mirror slower than the cycle
     - risks typ_count, swap_hold, model_agreement
     - mirror cut to 42 um2 (ratio-error sigma 0.59% in a 60-sample Monte Carlo run of the two devices); settling figure printed by the typ bench and held by the settle bench at slow and cold
     - settling row: 12.2% at slow and 7.6% at cold against 2% in CI at commit 0181623 (drawn), 11.6% at slow on the schematic; pending after three attempts (doc/failures/integrator_settling.rst). The in-flight charge lands within the frozen windows: window_tail_fraction 0.007 of a step (typ bench in CI)
   * - R13 typ read 78
     - blocks typ_count
     - PH1 and PH2 switch widths balance their turn-off charge on C_D, first on the schematic (0.6 um and 0.9 um) and again on the drawn pair (0.45 um and 0.9 um, fitted constant -0.04 fC)
     - typ_count is 77 on the schematic (typ bench, ``--schematic``) and 78 on the drawn core (CI at commit 0181623), pending with its attempts in doc/failures/count_on_drawn_core.rst
   * - R14 second-order mirror term
     - risks model_offset
     - ratio-error sigma held to 0.6% or less (0.59% measured)
     - the model carries the mirror ratio in both chop states and each sink: residual offset 0.67 LSB worst of 40 seeds with swap and chop, up to 6.2 LSB with the swap held off and up to 33 LSB with neither (CI at commit 015bf63, typical)
   * - R15 dead swap passes test mode
     - risks the test-mode rows
     - swap_exchange on the drawn swap, and the forced-offset rows on a copy of the column with the threshold of follower A raised by three counts
     - swap_exchange met at every corner on the drawn swap (0.0004 to 0.0018 mV, extracted, CI at commit 0181623). forced_offset_error and forced_offset_sign met at typical in CI (drawn): pair bench -2.99 count, estimate -3
   * - R16 hold-gate charge sharing in test mode
     - risks testmode_error
     - 4 pF hold capacitors; the term stands in the test-mode budget
     - hold_shared_fraction 2.17% on the drawn core (typ bench); the estimate sits 0.145 count above the pair offset over eight seeds (doc/testmode_budget.rst)
   * - R17 swap_hold depended on the state at N/2
     - risks swap_hold
     - the swap's own row sets the state to +0.5 and -0.5 step before the window
     - swap_hold on the extracted swap: 0.093 at typical, 0.077 slow, 0.113 fast, 0.075 cold in CI at commit 0181623; 0.048, 0.046, 0.049 and 0.045 in CI at commit cf29e82, once SW moved to the falling CLK edge (R19)
   * - R18 pair bench with ideal drain sources and the follower gm
     - risks testmode_error
     - drains on diode-connected copies of the mirror device through 0 V sources, sinks exchanged halfway, transconductance from a 2 mV gate step
     - the pair bench reads 0.84 uS (typ), and recovers the forced 23.4 mV as -3.00 count (forced bench, schematic). The pair is the first instance of both the pair deck and the conversion, so that both runs of a seed draw the same mismatch for it; over eight seeds the continuous estimate then follows the pair offset within 0.015 count about a 0.145 count mean
   * - R19 exchange 5 ns after a decision (from the swap block's runs)
     - blocks swap_hold of the swap block
     - SWAP moves on the falling CLK edge inside the swap blank, 54 ns after the last decision, once the comparator's kick on the integrator plates has decayed; the logic bench's reference model follows
     - swap_hold of the swap block 0.045 to 0.049 at the four corners on the extracted swap in CI at commit cf29e82, against 0.113 at fast before; the column's row stays at 0.112 (doc/failures/swap_hold_drawn.rst). The logic bench's model and the RTL agree on the new edge (0 mismatches, CI)
   * - R20 count one above the ideal law over the whole range
     - blocks typ_count
     - terms removed at their causes: a cascode on each follower source with the sink exchange between the cascode sources and the sinks, gate on VBC from pigsac_bias, and the replica follower at the reference follower's drain-source voltage; VREP and the count are unchanged
     - balance bench at x = 0.1, 0.4, 0.6 and 0.9, typical, drawn core: delta at 0.6 from 0.88 to 0.00, one change per copy in doc/count_budget.rst; typ_count 77 (39 + 38), typ bench
   * - R21 cascode between sink and chop switches still moves the chopped node
     - risks typ_count, inl_corners
     - cascode on the follower source, chop switches below it, so the chopped nodes KA and KB sit at one level (0.41 V typical, 0.38 V cold); the sinks keep 4 um / 25 um, because VBN also sets the comparator's tail, and the cascode holds their drains
     - own row sink_headroom: the least distance of a follower source in PH1 above the level where its cascoded sink loses 1% of its current, 0.257 V at slow and 0.254 V at cold against 0.1 V (settle bench, ``signoff sim signoff/column.toml settle --corner slow`` and ``cold``, drawn core)
   * - R22 isolated followers
     - would fail pair_settling
     - none taken; the followers keep their bulk on VSS and model_inl carries the bow
     - pair_settling 8.61 worst at slow on the redrawn vi_pair (``signoff run signoff/vi_pair.toml``); model_inl in doc/failures/model_inl.rst
   * - R23 counts cannot split the shift
     - risks typ_count
     - loop balance of each half from the mean moves with and without the reference, windows counted apart, fitted with a + b x + c x (1 - x)
     - benches/balance.py with its tests (tests/test_balance.py); the table of doc/count_budget.rst
   * - R24 bias generator outside the power row
     - risks power, blocks the eight-column block
     - the power bench prints the power of pigsac_bias on its own supply (VBIAS with the bench's 40 uA reference, and VREP) as bias_power_uw; the power row stays the column's
     - power bench at typical: 287.7 uW of bias beside 38.20 uW of column power (CI at commit 2e050a0); 261.98 uW beside 37.87 uW before the cascodes (hand run)
   * - R25 up-shifters at high analog and low logic supply
     - risks every row
     - none needed
     - swap_exchange at ss, 3.6 V, 1.08 V, -20 C: step fraction 0.043 and gate error 0.00088 mV; comparator decision there 4.64 ns (doc/crossings.rst)
   * - R26 ideal edges and no load at the sequencer boundary
     - risks comparator_decision, control_margin
     - sg13g2_buf_1 on transistors as the load of Q_L in the comparator's decision deck; in the column the same cells between the control bridges and the up-shifters lost control edges at xtrtol 3 and were taken out again, so this case stays open there and is listed in signoff/pending as R26
     - comparator decision 7.14 ns at slow and 5.43 ns at cold with the buf_1 load (``signoff sim signoff/column.toml comparator``); the lost edges in doc/failures/boundary_bridge_edges.rst
   * - R27 fractions of a typed 200 mV step
     - risks settling, swap_hold
     - the step measured in the same run: the mean move of P2 - P1 in counted cycles with the reference against those without, in the column benches, and one counted PH1 after the window in the swap exchange deck
     - reference step 153.6 mV (typ bench) and 141 mV (swap deck); swap_hold 0.111 and settling 15.4% at slow against the measured step, both still pending with their attempts
   * - R28 benches that pass on a missing or stale figure
     - risks pair_settling, the model rows and noise
     - vi_pair_settle fails on a zero error or swing, model_swap and model_comparator flag a failed measure, and the noise deck measures its capacitances and gain in the same run
     - each bench run once and once on a patched scratch copy without its measure, which failed (hand runs, not kept)
   * - R29 measurement code without tests
     - risks every model row
     - short tests of the model fits and the bench figure functions, with known answers, both orders of a worst and garbled inputs
     - pytest (tests/test_figures.py, tests/test_model.py, tests/test_balance.py, tests/test_headroom.py, tests/test_bias_power.py)
   * - R30 CI at 101 minutes
     - blocks every landing
     - power row first in the locked file, ``set xtrtol=3`` in the conversion deck (every count and test-mode figure the same at four corners, doc/xtrtol.rst), each seed's model offset still read against the mismatch-free twin from the block benches, which is the same for every seed and is fitted once per corner and signoff run and shared with the inl and sweep benches (doc/ci_time.rst), the model's swap deck at reltol 1e-4 (doc/solver_tolerance.rst), and the sequencer power deck without the step limit that collapsed its first run (doc/failures/sequencer_power_run.rst), and the block configurations beside the column's
     - CI at commit 15d5b8d: 7161 s on 8 cores (2.0 GHz Xeon), the column 7111 s with the same 25 figures as at commit 27f15e3; over the 90-minute aim, the next cuts in the README
   * - R31 replica copies share one mismatch draw
     - risks the mismatch rows
     - none needed: the kit divides the mismatch sigma of a device by the square root of m W L, so one m=40 device draws the mismatch of 40 in parallel
     - ``signoff sim signoff/column.toml replica_mismatch --corner typ --samples 20``: Vgs sigma 1.03 mV for one 20 um / 1.5 um device, 0.20 mV for m=40 and for one device of 40 fingers
   * - D1 VREP level not in the datasheet
     - risks typ_count
     - the datasheet gives VREP (1.0 V below the held reset level) and the 40 uA reference
     - typ_count 77 at VREP 1.3 V and 40 uA (CI at commit 2e050a0, drawn core)
