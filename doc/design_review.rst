Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan. Each finding below is a failing case they worked through, with its severity, the fix taken into the design, and the test or run that covers it. "Pending" names the bench or part of the work that will cover a finding that no run covers yet; every such item is also on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Supply ripple of 30 mV at 100 MHz puts 3 to 11 mV on VREG with 50 pF and a pass device without loop gain at 100 MHz, and more near the top code where the pass device leaves saturation.
     - blocks supply jitter
     - 200 pF on VREG, pass gate referred to VDD (NMOS-input OTA with PMOS mirror), at least 130 mV across the pass device at the top code at ss, reference filter with tau of at least 1 us.
     - benches/psrr.py (project row, top, middle and bottom codes, tt and ss); supply_dj_ps pending in the ss loop run
   * - DR2
     - One code step per update with three updates of loop delay gives a 2 LSB limit cycle, and at 4 GHz four updates are shorter than the regulator's settling.
     - blocks supply jitter
     - A code step in track needs several equal decisions; regulator 10% settling of at most 15 ns.
     - benches/ldo_step.py (settling); dither in LSB printed by the loop run (code_spread_lsb); cocotb case dither_at_4ghz (benches/rtl.py, spread over 200 updates in lock)
   * - DR3
     - Supply jitter judged at one interpolator code misses code 0, which has the longest VREG path, and the figure depends on the ripple phase.
     - costs margin
     - Supply-jitter run at interpolator code 0 and two ripple phases.
     - benches/loop.py ripple run at ss, interpolator code 0 (supply_dj_ps, supply_dj_ckout_ps), one ripple phase on transistors; the phase in the loop model, 16 phases at ss (project row supply_jitter_ripple_phase, benches/model.py)
   * - DR4
     - A differential-to-CMOS receiver wholly on VDD puts 1.5 to 2 ps of supply jitter on the clock at ss.
     - blocks supply jitter
     - Only the receiver's differential pair runs on VDD, its CMOS output stage on VREG.
     - benches/rx.py (rx_vdd_sensitivity_ps_per_mv at ss, project row)
   * - DR5
     - The span of a band shrinks at ff, 105 C, and with VREF following VDD the range edges are lost at the corners that set them.
     - blocks band rows
     - Window and band steps set from the band bench at all six corner and temperature points.
     - benches/band.py at tt, ss and ff, each at -40 and 105 C (locked rows band_fast_edge, band_slow_edge, band_overlap)
   * - DR6
     - A lock point near a DAC end, or the unstable 270-degree crossing, is accepted by band search and LOCK never holds.
     - blocks lock
     - Band search at guard codes 121 and 6 accepting only (+, -), hand-over at a DAC end, loss of lock only when pinned at a range end, acquire time-out.
     - tests/test_rtl.py (band search accept, above and below range, unstable crossing); cocotb cases null_near_a_range_end at codes 0.5, 1.5 and 126.5 of each band held 20,000 updates, below_range_exhausts_band_search, and input_at_4p2ghz_raises_error, a listed miss because band 0 reaches about 5.2 GHz at tt
   * - DR7
     - Hold and bypass freeze the code off the null, so the equal-decision rule relocks from the preset.
     - blocks hold and bypass
     - Loss of lock and hand-over disabled in hold and bypass; leaving bypass loads the integrator.
     - cocotb cases hold_off_the_null (2000 updates 1 LSB off the null) and bypass_entry_and_exit; tests/test_rtl.py hold and bypass
   * - DR8
     - A 35 mV VDD step moves VREF by many LSB faster than track can follow.
     - blocks holding lock
     - Reference filter tau of at least 1 us; track slews at 1 LSB per update after 16 equal decisions.
     - model bench (vdd_step_excursion_ps, project row vdd_step_lock at tt, ss and ff) and cocotb case vdd_step_in_lock; LOCK falls only beyond 4 LSB once held; pending: tt transistor case
   * - DR9
     - An input stage driven at VDD swing pulls down harder than up, so odd taps arrive early and spacing alternates.
     - blocks tap spacing, interpolator INL
     - Receiver output stage on VREG, so the input stage sees VREG swing.
     - benches/loop.py prints the worst rising and falling tap spacing with the receiver driving the line and every load attached (spacing_worst_rise_ps, spacing_worst_fall_ps); benches/spacing.py drives the line through the receiver with mismatch on every device, 12 seeds in CI at tt, ss and ff
   * - DR10
     - Unequal loads on taps and rails skew the line while a bare-line bench passes.
     - blocks tap spacing
     - Dummy copies of every load on the complementary rail or tap inside the line level.
     - benches/loop.py (whole deck, every real load); benches/spacing.py (receiver, input stage and line with the loads of the whole deck)
   * - DR11
     - Stage mismatch and duty error of L put the wrap spacing past 3 ps.
     - blocks tap spacing
     - Stage sigma of at most 0.45 ps and duty error of at most 0.1%, or a foreground trim of stages 3 and 4.
     - benches/spacing.py, 12 seeds in CI (tap_spacing), and ``make spacing30`` at tt, ss and ff (4.86, 4.79 and 5.16 ps); the row is not met (signoff/pending)
   * - DR12
     - Offset trim with the RF pair shorted cannot see the mixer's switch-timing offset.
     - blocks static error
     - Budget for it, switches and LO edge sized for small sigma, chopping as fallback.
     - benches/detector.py mismatch run with live LO and RF at quadrature and each seed's trims applied, 12 seeds inside the loop bench at every corner, and ``make detector-mismatch30`` at tt, ss and ff (1.16, 1.06 and 1.31 ps); the ss run's own check of seed 1 is open (signoff/pending, dr12_detector_mismatch)
   * - DR13
     - The transistor loop run costs 40 to 80 minutes at ss.
     - costs the CI aim
     - At most 600 devices, segmented DAC selects, 2 ps step, CPU time per bench in the CI log.
     - benches/loop.py prints cpu_s, cpu_s_per_ns and the device count; CI prints every bench's CPU time
   * - DR14
     - Logic that samples CMP on the edge that starts an evaluation reads the reset level.
     - blocks the loop
     - SR latch after the StrongARM holds each decision for a whole update.
     - benches/comparator.py (comp_q_stable)

Second review
-------------

A second review worked four cases through the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - In reset the regulator is off, so VREG is 0 V, the receiver's VREG output stage gives no clock, CKDIV stands still and the sequencer can never enable the regulator.
     - blocks start-up
     - The receiver has a second output stage on VDD (CKD) that clocks div16, so CKDIV runs with VREG at 0 V.
     - benches/coldstart.py (project row cold_start, receiver and divider with the regulator disabled, tt, ss and ff)
   * - R2-2
     - TMODE shorts the RF pair while its buffers still drive it, so the trim stores a term proportional to the tap's distance from quadrature (about 3 ps at band 0, code 121).
     - blocks static error
     - In TMODE the RF buffers are tri-stated and the shorted pair is held near VREG/2.
     - benches/detector.py prints the TMODE offset; its mismatch run takes the trim at the supply of band 0, code 121 and measures at quadrature (``benches/detector.py mismatch 12 VREG TRIM_VREG``, residual 1.16 ps at tt and 0.91 ps at ss, design notes, Closed loop with the sequencer)
   * - R2-3
     - LOCK stays high while the code moves 20 LSB inside a band after a frequency change, because none of the hand-over or loss conditions occurs.
     - blocks the lock flag
     - LOCK is held only while the code stays within 2 LSB of the start of its window, and clears as soon as it leaves.
     - tests/cases/tb_integrator.sv (lock loss under constant decisions); cocotb case relock_after_a_frequency_step (LOCK falls before the relock)
   * - R2-4
     - Four equal decisions per track step follow a 1 LSB disturbance at 15.6 MHz with about 0.8 of its amplitude at 4 GHz, above the 10 MHz tracking bandwidth, and nothing measures it.
     - blocks tracking bandwidth
     - Track steps after 8 equal decisions (register STEP, reset value 8).
     - model bench, project row tracking_bandwidth (-3 dB at 4 GHz for a 1 LSB disturbance, limit 10 MHz)

Review of the first cut
-----------------------

The first cut was reviewed after it locked on transistors at tt, ss and ff, from mismatch runs of its line and detector at tt (15 mV × sqrt(2/nfin) on every device) and its own sign-off run. Its findings led to revision 2 of the plan: calibration by the detector and a line scaled for matching.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Tap spacing with mismatch: σ near 10 ps on P0 to P1 and P4 to P5 and 2 to 4 ps on the other spacings, worst seed above 20 ps. The junction spacings carry L's duty error and the second half's error, which the 90-degree lock cannot see.
     - blocks tap spacing
     - Line and receiver VREG stage scaled 32 times in fins, load balance on every tap, half-line trim (HTRIM) on stages 3 and 4 and duty trim (DTRIM) on the input stage.
     - benches/spacing.py (tap_spacing, seeds 1 to 12 at tt, ss and ff, trims found per seed; make spacing30); pending: the junction spacings keep σ near 1 ps after both trims
   * - F2
     - Detector null with mismatch moves by σ 1.1 to 1.3 ps, and the test-mode trim sees little of it.
     - blocks static error
     - Detector selector and swap trim, which measures the timing offset of the mixer path.
     - benches/loop.py runs the detector mismatch run with the calibration per seed (static_error_ps, static_error_untrimmed_ps, detector_residual_ps); make detector-mismatch
   * - F3
     - The closed loop at tt settled 1.2 ps further from quadrature than the detector testbench's null.
     - costs margin
     - Cause: the testbench ran the detector at 0.71 VDD while the loop locks near 0.43 V, where the mixer path's timing offset is larger, and the comparator at its centre trim read early only above about 6 mV. The calibration now runs at the VREG of the lock estimate and the loop starts with the trims preset.
     - benches/loop.py (tap_error_ps); make loop-trims runs the tt loop with and without the swap trim
   * - F4
     - Band plan: the slow edge misses at ff and band 3 stalls at ss, -40 C, because the window follows VDD.
     - blocks band rows
     - Fixed window from a flavour-difference reference inside the DAC, band 3 at 1.5 band steps, full-swing rule in the band bench.
     - benches/band.py at six points (band_fast_edge, band_slow_edge, band_overlap, band_unworking_points)
   * - F5
     - Run cost: the loop run took 43 minutes of CPU at tt, so three corners alone exceed the CI time on a 2-core machine.
     - costs the CI aim
     - The loop run stops at lock with a 16-update window, starts about 14 codes off, runs at 4 ps where figures agree within 0.1 ps.
     - scripts/cpu_report.py prints every run's CPU, the sum and the largest bench at one corner in the CI log; pending: the ff loop bench above 25 minutes

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - A swap trim set to the midpoint of the two flips moves the null to 90 degrees minus twice the offset, because the nulls stay 2e apart at every trim.
     - blocks static error
     - Trim set to V0 − (Vs − V0)/2.
     - tests/test_calibration.py and tests/test_rtl.py (known answers in both signs); detector mismatch run per seed inside benches/loop.py; cocotb case swap_trim_on_a_timing_offset at +4 and -4 ps (the +4 ps case lands 1.37 trim steps off and is a listed miss)
   * - R3-2
     - A junction mode reading P0 against P2 cannot see L's duty error, since the mixer averages both crossings of each port.
     - blocks tap spacing
     - Duty mode holds the RF pair at opposite rails and reads the LO tap's duty in both polarities (L/LB, then P0/P4 through the crossed select 2).
     - benches/duty.py (duty_polarity at every corner, duty_mean_error at tt with 12 seeds); tests/test_calibration.py duty reading in both signs; fault tests/faults/duty_polarity.patch
   * - R3-3
     - The swap search must reach the test-mode code plus 2·G·e, beyond a 6-bit trim, and stopped silently at its end.
     - blocks static error
     - 7-bit comparator trim of about 1.5 mV; a search that ends at a range end fails.
     - benches/comparator.py (comparator_trim_monotonic, range printed); habqdll/calibration.py raises at a range end (tests/test_calibration.py); tests/test_rtl.py swap search at a range end; cocotb case swap_trim_that_cannot_succeed (ERROR)
   * - R3-4
     - Fixed selector dummies match only one mode, so a trim found with one load leaves about 0.8 ps in another.
     - costs margin
     - Every selector input has a twin switch into a dummy buffer that is on whenever the real path is off.
     - benches/spacing.py loads the taps with the selector in normal mode; pending: trims found through the selector in their own modes come with the sequencer
   * - R3-5
     - A transistor run to LOCK with the 64-update window costs about 49 minutes of CPU.
     - costs the CI aim
     - Lock window register at 16 for the transistor run, start about 14 codes off with the trims preset, stop once lock holds.
     - benches/loop.py (cpu_s, cpu_total_s); CPU report in the CI log

The checks made on the first cut's netlists at that review were repeated where the project has a bench: the swap (V1) and the sign change of the test-mode output with the ports (V2) in the first cut's detector at tt (12 seeds: mean of normal and swapped nulls −0.06 ps, σ 0.19 ps, test-mode output −2.74 and +2.73 mV), the scaling of the line (V3) in the spacing bench, the band sweep (V4) in the band bench, and the duty mode (V5) in the duty bench. The figures are in the design notes.

Review of the second cut
------------------------

The second cut (scaled line, selector and trims, sequencer, fitted model) was reviewed after it landed, from its netlists, benches and pending list, a rerun of its clean-clone CI, and runs of the spacing bench and of the loop deck with a VDD step at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The model bench took the regulator's ripple transfer, the comparator's trim step, the duty gain, the test-mode feedthrough and the receiver's VDD sensitivity from the design notes, ff borrowing tt, and assumed 0.5 mV rms of comparator noise.
     - blocks the model rows
     - Every parameter is measured by the model bench at its own corner, the comparator noise from charge kicks and .noise at the comparator's bias points.
     - benches/model.py prints every parameter with the run that made it; tests/test_model.py fails on a source that is not a run at the corner
   * - S2
     - The circuit fault meant to move a row of the model (a DAC fine resistor off) was caught by comparing a fresh DAC sweep with the committed tt fit, so no model row failed.
     - blocks the fault list
     - A circuit slip whose patch makes a row of the model bench itself fail.
     - tests/faults/reference_output_diode.patch, a [[fault]] with fails = "spec:vdd_step_lock": the window reference's output device wired as a diode; vdd_step_lock falls to 0 at tt, ss and ff on patched clones
   * - S3
     - The loop run's regulator preset carried the line as the tt resistor at every corner, and at ff VREG at a held code rose 0.1 to 0.2 mV an update after lock, so the static error was read while the plant drifted.
     - costs margin, hides a drift
     - The probe's mean regulator current over its last four periods sets the deck's VREG load at each corner, every node starts from the probe's last point forced during the operating point, and a held-code run reads VREG before each update edge.
     - loop bench: preset_drift_mv_per_update (-0.0054, -0.0051 and -0.0060 mV at tt, ss and ff) and the held run's node that moves most, printed at every corner; static_error met at ff with the per-corner preset (1.743 ps)
   * - S4
     - The logic bench expected ERROR for a 4.2 GHz input that band 0 can reach (about 5.2 GHz at tt), so the case tested nothing the line cannot do.
     - costs coverage
     - The 4.2 GHz case stays as a listed miss, and the range case takes its input 10% above band 0's reach at the model's corner.
     - benches/rtl.py, cases input_above_the_line_raises_error and input_at_4p2ghz_raises_error (listed miss)
   * - S5
     - The output buffer's level-up with 1-fin pull-ups gives 3 to 8.5% duty error at CKOUT, 5.28 ps pk-pk of supply jitter at ss and 0.25 ps of the random jitter.
     - blocks project rows
     - Output buffer of revision 3 (Architecture, Output).
     - not built: the second design round takes it; CKOUT rows in signoff/pending (supply_jitter_ckout, obuf_duty)
   * - S6
     - The random-jitter estimate was never checked against a transient noise run, and its VREG sensitivity is fitted while the regulator recovers.
     - blocks random_jitter as a figure
     - Transient cross-check of the two largest terms before the redesign is judged.
     - not built: the second design round takes it; signoff/pending (random_jitter, noise_vreg_fit)
   * - S7
     - A -35 mV VDD step after lock at tt moved the 90-degree tap by 0.55 ps but the interpolator output by up to 5.6 ps, through VDD-referred gates on VREG-domain switches, the receiver and the VREG shift that compensates them.
     - costs supply-jitter margin
     - Mend the paths, and hold the output's shift to a project row.
     - not built: the second design round takes it; signoff/pending (dr8_vdd_step)
   * - S8
     - A second set of detector draws missed static error and put two swap targets past code 127.
     - blocks static error
     - 16-fin mixer inputs and quad, whole-IP trims, third filter section.
     - rows static_error_second_draws and calibration_range_ends, met
   * - S9
     - At 4 GHz, ss, 105 C band search raised ERROR: band 0's fast margin (0.85 ps) lies below the untrimmed detector's null offset, and the reference rose too late.
     - blocks lock
     - Wait of 8192 updates; band 0's margin still open.
     - cold_start_lock; guard_votes, pending
   * - S10
     - The model's detector nulls came from the detector bench's drivers, about 1 ps from the whole IP's, so model_agreement rose to 37%.
     - blocks model agreement
     - Nulls and a test-mode offset from whole-IP open-loop runs.
     - model_agreement

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - A VREF filter in track delays every code step, so a bang-bang loop cycles past its lock window, and near a DAC end it starts a false hand-over.
     - blocks lock
     - The integrator ignores a set number of updates after each code step; SLEW stays at 32.
     - not built: the VREF filter comes with the second design round, with its model and cocotb cases
   * - R4-2
     - No mix of regulator sizing, a VREF filter or a series RC after the regulator meets a 0.15 ps VREG line of the jitter budget.
     - blocks random_jitter
     - VREG line of 0.3 ps, VREF filter of at least 0.47 pF kept charged while bypassed.
     - not built: the second design round takes it; noise bench and band bench with the filter then
   * - R4-3
     - A second duty trim removes nothing from the junction spacings, whose residual is a crossing part and a level part.
     - blocks tap spacing
     - No second duty trim; the spacing bench splits each junction into both parts at the select threshold.
     - not built: the split comes with the second design round; tap_spacing in signoff/pending
   * - R4-4
     - Reading L and P4 alone in both polarities doubles the duty searches and the lock time.
     - blocks lock time
     - Dropped with R4-3; the lock-time budget counts updates measured in the model, whose logic takes the RTL's updates on every edge.
     - model bench lock_time_us; tests/test_rtl.py compares the model's logic with the RTL edge by edge
   * - R4-5
     - A stationarity rule over two 32-update windows doubles the loop run's cost, and a VREG drift limit fails a settled run behind a filter.
     - costs the CI aim
     - Stop at LOCK with a window of 16, a held-code run shows the preset's steady state, and the run is stationary when no code of the last 16 lies more than 1 from their median.
     - loop bench code_median_distance_lsb, project row loop_stationary (at most 1): 1.0, 1.0 and 0.5 at tt, ss and ff; tests/test_lockcheck.py
