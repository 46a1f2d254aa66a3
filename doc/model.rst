Loop model
==========

``habqdll/model.py`` holds the plant (``Plant``), the parameters (``Params``), a Python reference of the logic (``Logic``) and the figures built on them. The logic bench (benches/rtl.py) runs the RTL under Verilator in place of ``Logic`` and drives ``Plant`` once per CKDIV rising edge. The model bench (benches/model.py) fits the parameters at a corner from short block runs and prints the model's rows; the loop bench fits them again at its own corner and compares the model's settling with the transistors' (model_error_pct).

Using the model
---------------

The loop model installs as a Python package from the repository root and needs numpy alone:

::

   python3 -m pip install .
   habqdll-model report --frequency 3.2e9 --corner tt      # or: python3 -m habqdll.report ...

The package holds ``habqdll/model.py``, the fits of tt, ss and ff (``habqdll/params/<corner>.json``) and the random-jitter estimate made beside each fit (``habqdll/params/<corner>_jitter.json``). ``make model-params`` writes all six, and each file's ``generator`` line names the command that made it. Every parameter comes from a transistor-level (schematic) run at its corner, and the figures below are the model's, computed from those parameters without a simulation. The other modules of habqdll are installed too, but they serve the benches, which are not installed and need the repository, its netlists, ngspice and the PDK.

Calls take seconds, hertz and volts. The fits cover input frequencies of 2.5 to 4 GHz, the range of the specification, where the fit's line runs and period slopes were taken; the report refuses a frequency outside it. ``Plant`` itself accepts 1 to 6 GHz for the out-of-range cases below.

.. list-table::
   :header-rows: 1

   * - call
     - returns
   * - ``model.load_corner(corner)``
     - ``Params`` of the committed fit at tt, ss or ff; ``ModelError`` for any other name or a fit for one frequency
   * - ``model.fit_generator(model.corner_path(corner))``
     - the generator line of the fit
   * - ``model.settled_start(params, frequency_hz)``
     - (band, code): the band that band search takes without noise and the whole code nearest its quarter-period point (``params.lock_code`` gives the fractional code, ``params.gain_s_per_code`` the delay per code)
   * - ``model.lock_time(params, frequency_hz, seed=1)``
     - (seconds, record): time from the end of the offset trim to LOCK, and the run's record; ``record["band"][-1]`` and ``record["code"][-1]`` are the band and code at LOCK, ``record["trims"]`` the trim codes found
   * - ``model.tracking_bandwidth(params, frequency_hz)``
     - -3 dB frequency in Hz of the code's answer to a one-code delay wander after lock, searched from 2 to 100 MHz; ``ModelError`` where the -3 dB point lies outside that span
   * - ``model.tracking_bound(params, frequency_hz)``
     - (Hz, relation): the same answer with relation ``=``, or the end of the span with ``<`` or ``>`` where the point lies outside it; the span ends at 0.4 of the update rate where that is below 100 MHz (80 MHz at 3.2 GHz), because the code is read once an update and a wander at half the update rate aliases
   * - ``model.phase_step(params, frequency_hz, step_s)``
     - record of the updates after a step of the line delay taken in lock: per update ``code``, ``error_ps`` (90-degree tap error), ``cycle_errors_ps`` (16 an update), ``lock`` and ``updates_s`` (time from the step), with ``reference_ps`` and ``code_before`` from before the step
   * - ``model.vdd_step(params, frequency_hz, size_v)``
     - (excursion in s, LOCK held throughout as 1 or 0, record of the updates after the step)
   * - ``model.cold_start(params, frequency_hz, seed=1, registers=None)``
     - a dict of one start from reset with the plant cold, the reference rising with ``reference_tau_s`` from LDO_EN: ``locked`` (1 or 0), ``band`` and ``code`` at the end, ``updates``, ``seconds``, ``wait`` (the regulator wait in updates) and ``reason`` (the logic's reason for ERROR, or the state it was still in); ``model.cold_start_lock(params)`` gives 1 when both 2.5 and 4 GHz lock, and both cases
   * - ``model.corner_figures(params)``
     - the model bench's rows at the fit's corner: ``lock_time_us`` (worst of the range ends, 3.2 GHz and every band edge), ``tracking_bw_mhz`` at 4 GHz, ``vdd_step_excursion_ps`` and ``vdd_step_lock`` over +-35 mV at 2.5, 3.2 and 4 GHz, ``cold_start_lock``, and every case
   * - ``jitter.load_corner(corner)``
     - the random-jitter estimate (``Estimate``): ``rj_ps``, ``source_ps()``, ``flicker_ps()``, ``budget()`` and the lock ``point`` it was made at
   * - ``report.make_report(corner, frequency_hz)``
     - the rows of the report below; ``report.render`` prints them

::

   from habqdll import jitter, model

   params = model.load_corner("ss")
   seconds, record = model.lock_time(params, 3.2e9)
   step = model.phase_step(params, 3.2e9, 2e-12)
   budget = jitter.load_corner("ss").budget()

``lock_time``, ``cold_start``, ``phase_step`` and ``vdd_step`` carry the fit's comparator noise, drawn from ``seed`` (1, as in the model bench), so the code dithers by a step after lock and the records show it. The tracking bandwidth is taken with the comparator noiseless and bounds the product's bandwidth from above. Where the noiseless loop's answer to a one-code wander is already below -3 dB at 2 MHz, the report gives ``< 2.0000``. With the committed fits no input of 2.5, 3.2 or 4 GHz does so: the answer at 2 MHz lies between 0.719 (ss, 3.2 GHz) and 1.117 (ff, 2.5 GHz) (``tracking_response`` of the model), and the report's tracking bandwidth lies between 5.12 and 8.62 MHz. At ss and 3.2 GHz the answer is still 0.764 at 0.25 MHz; why it stays near 0.75 so far down has not been analysed. A step of the input phase moves L and the 90-degree tap together and leaves the detector's null in place, so ``phase_step`` applies the step to the line delay against a quarter period, as a delay change of the line would.

The report prints the generator lines of the fit and the estimate, then one row a figure with its unit and its source (``fit`` or ``estimate``):

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - figure
   * - search_band, quarter_code, line_gain_ps_per_code, vreg_v
     - , code, ps, V
     - band that band search takes without noise, fractional code of the quarter period in it, L to P2 delay per code and VREG there
   * - lock_band, lock_code, lock_time_us, lock_updates, offset_trim
     - , code, us, , code
     - band and code at LOCK, lock time from the end of the offset trim, updates from the start of the offset trim, and the offset trim found
   * - tracking_bw_mhz
     - MHz
     - ``tracking_bound`` at this input
   * - vdd_step_up_ps, vdd_step_down_ps, vdd_step_lock
     - ps, ps,
     - tap excursion after a +35 and a -35 mV VDD step in lock, and whether LOCK held through both
   * - dac_lsb_mv, vref_low_v, vref_high_v, reference_tau_us, regulator_fn_mhz, regulator_zeta, detector_gain_mv_per_ps, comparator_noise_mv, trim_step_mv
     - mV, V, V, us, MHz, , mV/ps, mV rms, mV
     - fitted block parameters
   * - rj_<source>_ps, rj_total_ps
     - ps rms
     - random-jitter estimate by source (receiver, line, interpolator, buffer, VREG) and in total, printed as a table of its own beside each budget

An unknown corner, a frequency outside 2.5 to 4 GHz, a missing or garbled parameter or estimate file, or a figure that the model cannot give ends the command with a message on stderr and exit code 2.

Random jitter
^^^^^^^^^^^^^

The model gives no random jitter of its own. The figures in ``<corner>_jitter.json`` are an estimate from .noise at the cycle's bias points and output-edge sensitivities from charge kicks, made by ``rj_estimate`` of benches/noise.py beside the model fit at the same corner (transistor-level ngspice), never a measured jitter. Each corner's estimate is made at one lock point at 3.2 GHz (tt band 1 code 14, ss band 0 code 24, ff band 2 code 14), interpolator code 0, integrated from 1 MHz to 1.6 GHz, and the report gives it whatever input frequency is asked for. The budgets beside it are those of the plan (Architecture, Budgets). Without a transistor run the package gives, for each corner:

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - rj_ps
     - total, root sum of squares of the five sources
   * - receiver_ps, line_ps, interpolator_ps, buffer_ps, vreg_ps
     - each source, white and flicker together
   * - <source>_flicker_ps
     - flicker part of each device source
   * - vreg_sensitivity_ps_per_mv, vreg_untracked_ps
     - output edge shift per mV of VREG, and VREG's term with none of it tracked by the loop (the loop's high-pass corner at 1 mHz rather than 10 MHz)
   * - node_<node>_ps, peak_ps_per_fc_<node>
     - term of each kicked node and its peak sensitivity in ps per fC
   * - kicks, step_ps
     - charge kicks in the run and its maximum time step

It cannot give the jitter at another input frequency, band, DAC code, interpolator code, temperature or supply, or after a circuit change. Each of these needs a new transistor run (``HABQDLL_CORNER=tt python3 benches/noise.py`` at its lock point, or ``make model-params`` for all three corners).

Parameters
----------

::

   from habqdll import model
   params = model.Params.load("build/runs/tt_25/model/model_params.json")   # written by benches/model.py
   # or, inside a bench that measures its own corner:
   from benches import model as modelbench
   params, details = modelbench.fit_for_corner(folder)   # runs the short block benches


``Params.load`` fails (``model.ModelError``) on a missing file, garbled JSON, a missing or unknown field, or a value that is not finite. A copy fitted at tt is committed as ``tests/cases/model_params_tt.json`` for benches that do not run ngspice. ``habqdll/params/tt.json``, ``ss.json`` and ``ff.json`` are the fits of the present circuit, written by ``make model-params`` with the random-jitter estimate of each corner beside them; ``python3 benches/model.py --check habqdll/params/tt.json`` runs the DAC sweep and the reference step again (under a minute) and fails when VREF moves by more than 0.2 mV at any code or the reference time constant by more than 2%, printing the tracking bandwidth of the fresh curve. The copy in tests/cases predates the measured ripple, trim, duty, test-mode, limit, receiver and noise parameters and the whole-IP nulls; tests/test_model.py loads it, and the logic bench reads ``habqdll/params/tt.json``.

The loop bench fits the model for 3.2 GHz alone (``fit_for_corner(folder, lean=True)``): bands 0 to 2 at 3.2 GHz, without band 3 and the period slopes. Such a fit has ``bands_measured = 3``, holds NaN in the rows it did not measure, and raises ``ModelError`` when a band or a frequency it did not measure is asked for. It also leaves the comparator noise, the duty gain and buffer term and the receiver's VDD sensitivity unmeasured (NaN, with a source that starts "not measured"), because the loop's trajectory runs without comparator noise, duty mode or a VDD change; the plant raises ``ModelError`` when a run asks for noise, duty mode or a VDD change from such a fit. A full fit must hold all four.

Sources
^^^^^^^

Every parameter is measured by the model bench at the corner of the fit, and its entry in ``params.sources`` names the deck and the corner (for example ``measured: trim at ss, ...``). Two entries are not runs: ``latency_updates`` is a fact of the RTL, and ``output_path_ratio`` is an estimate from the netlist. A lean fit gives ``not measured (fit for 3.2 GHz)`` for the period slopes that it leaves as NaN. ``fit_for_corner`` refuses to save a fit whose sources break these rules (``source_problems`` in benches/model.py), and it stops before its first run when ``input_noise`` of benches/comparator.py is missing.

.. list-table::
   :header-rows: 1

   * - parameters
     - decks
     - measurement
   * - vref_v
     - dac_sweep
     - DC sweep of the DAC alone over every code
   * - reference_tau_s, reference_vdd_gain
     - reference
     - VREF after a 35 mV VDD step at code 64, first-order fit
   * - drop_v, line_s, line_frequency_hz, bands_measured
     - line_3.2ghz, line_2.5ghz
     - VREG and L to P2 at codes 6, 64 and 121, bands 0 to 2 at 3.2 GHz and band 3 at 2.5 GHz, each started from its operating point in preset_<frequency>
   * - line_period_slope, line_period_vreg
     - line_2.5ghz, line_4ghz
     - band 2 at code 6 at 2.5 GHz and band 0 at code 121 at 4 GHz against the curves of their bands
   * - half_line_error_s, half_line_step_s, duty_error_s, duty_step_s, line_duty_drift_s
     - line_3.2ghz, line_3.2ghz_trims
     - band 1 at code 64 with both trims at 16 and at 24
   * - regulator_vdd_ripple
     - ripple_ac0, ripple_ac64, ripple_ac127
     - .ac at 100 MHz of DAC and regulator at codes 0, 64 and 127, each into the resistance that draws band 0's line current at that code's VREG
   * - regulator_wn_rad_s, regulator_zeta
     - regulator
     - VREG after a 4-code step from the lock code with the line running in the lock band at 3.2 GHz, period averaged, second-order fit
   * - regulator_vdd_dc
     - supply
     - regulator alone at VDD 35 mV below and above nominal, into the lock band's line resistance
   * - detector_gain_v_per_s, filter_taus_s, detector_vreg_v
     - detector
     - selector, mixer and filter at the lock VREG, normal and swapped at quadrature and normal 5 ps late, two poles shared by these three channels, which stand for the filter's three sections
   * - timing_offset_s, detector_offset_v, tmode_feedthrough_v, tmode_offset_v
     - whole_ip
     - the whole IP open-loop at the lock band (the six runs of the sequencer's calibration): normal and swapped 2 codes either side of the lock code, each configuration's null where the straight line through its two settled filter outputs crosses 0; both test-mode configurations at the lock code. timing_offset_s and detector_offset_v give both nulls with the detector's gain, tmode_feedthrough_v is half the test-mode outputs' difference, and tmode_offset_v puts the normal null, at the threshold that nulls the mean of both test-mode outputs, where the whole IP has it. The detector bench's drivers give the nominal detector another null than the line's own taps (Design notes, Swap trim along the supply path)
   * - detector_limit_v
     - detector
     - normal mode with the tap 70 ps early of quadrature (8 ps after L)
   * - trim_step_v
     - trim
     - comparator thresholds at codes 32, 64, 95 and 96 at the filter's common mode in normal mode, bits 0 to 4, bit 5 and bit 6 summed over 127 codes
   * - duty_gain_v_per_s, duty_buffer_v
     - duty_gain
     - selector, mixer and filter in duty mode at the lock VREG, both polarities at +3 ps of high-time error, half their difference over 3 ps and half their sum
   * - receiver_vdd_s_per_v
     - rx_supply_low, rx_supply_high
     - CK delay of the receiver loaded by the line at 3.2 GHz, VREG held at the lock VREG, after a VDD step of -10 and +10 mV
   * - comparator_noise_v
     - ladder, kicks, device_noise, source_noise
     - ``input_noise`` of benches/comparator.py at code 64 and the filter's common mode, from charge kicks and .noise at their bias points (an estimate)
   * - output_path_ratio
     -
     - estimate from the netlist, 3.5

The line decks read the load current of receiver, line and gate loads through a 0 V source between the regulator output and VREG, averaged over the last five cycles. A straight line of that current in VREG through a band's three points gives the resistance that stands in for the running line in the ripple and supply runs, so these runs use the corner's own current. The ripple runs are small-signal. The decoupling on VREG (about 8 ohm at 100 MHz at tt) dominates the load, so the line's own capacitance on VREG is left out. The psrr bench, which runs the line in a transient with the ripple on VDD, is the cross-check of this method.

The comparator decides on the filter output, so the trim step is taken at the filter's common mode in normal mode (read from the detector run), not at the 0.25 V of the comparator bench. Codes 0 and 127 lie outside the threshold search's +-100 mV (about 146 mV from code 64 at tt), and the four codes used stay within it.

The receiver's VDD sensitivity comes from two runs that are the same deck until VDD moves by -10 mV in one and +10 mV in the other at 1.5 ns. The largest difference of their CK delays within eight cycles after the move, over 20 mV, is the figure, signed (a higher VDD shortens the delay). The runs agree before the move, so the start-up drift of the receiver's bias (about 0.1 ps over the first few ns) cancels, which a single step in one run would carry. At ff the answer peaks about 0.9 ns after the step and then falls by a fifth with the time constant of the receiver's VDD-side loads, and at tt it rises to within 2% of its final value in 1.65 ns. CKD carries the gate pairs of the divider's first stage in place of the divider, because at ff, -40 C, the divider's reset node found no operating point at some pairs of VDD and VREG.

``output_path_ratio`` scales the line's tap error into the interpolator output's error in ``output_error_ps``. The interpolator is in no run of this bench, and no row of the model reads ``output_error_ps`` (lock time, tracking bandwidth and the VDD step use the tap error), so the ratio stays an estimate from the stage count between CK and the interpolator output against the two stages from L to P2.

Plant
-----

::

   plant = model.Plant(params, frequency_hz, seed=1, **disturbances)
   inputs = plant.update(outputs)      # once per CKDIV rising edge


``outputs`` is the logic's state after that edge (all integers, every key required, out-of-range values raise ``ModelError``):

.. list-table::
   :header-rows: 1

   * - key
     - range
     - RTL port
   * - code
     - 0..127
     - DAC
   * - band
     - 0..3
     - band decoded into BT (0 fastest)
   * - ldo_en
     - 0/1
     - LDO_EN (enables reference and regulator)
   * - trim
     - 0..127
     - TRIM (threshold falls as the code rises)
   * - mode
     - 0..6
     - detector mode as rtl/detect_decode.sv: 0 normal, 1 swap, 2 half-line, 3 duty L, 4 duty P4/P0, 5 offset, 6 offset swap
   * - htrim
     - 0..31
     - HTRIM (higher code lengthens stages 3 and 4)
   * - dtrim
     - 0..31
     - DTRIM (higher code lengthens L's high time)

Extra keys are ignored. ``update()`` simulates 16 input cycles with these outputs. The comparator decides on the CKDIV falling edge (after 8 cycles) and holds the decision, so the returned ``cmp`` is what the logic samples on the next rising edge. ``inputs`` holds:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - cmp
     - 0/1, 1 means the 90-degree tap is early (code should go down) in normal mode
   * - s45, s135
     - false-lock sampler: P1 and P3 sampled on L's rising edge; 0/0 at lock, 1/1 one period late
   * - phase_error_ps
     - L to P2 delay minus a quarter period at the end of the update (nan while VREG is below 0.3 V)
   * - cycle_errors_ps
     - the same for each of the 16 cycles
   * - output_error_ps
     - interpolator output timing error: receiver VDD term plus the line term
   * - vreg_v, filter_v, time_s, running
     - regulator output, filter output at the comparator, time, line running

With no ``preset_code`` the plant starts cold: reference, VREG and filter at 0, line stopped. The reference and the regulator start when ``ldo_en`` is 1 (string top with the measured filter time constant, about 1.6 us at tt).

Disturbances (keywords of Plant)
--------------------------------

.. list-table::
   :header-rows: 1

   * - keyword
     - meaning
     - default
   * - preset_code, preset_band
     - start settled at that code and band with the regulator on
     - cold start
   * - detector_offset_v
     - DC offset at the comparator input (adds to every mode)
     - params
   * - timing_offset_s
     - timing offset e of the mixer path (normal nulls at 90 degrees + e, swap at 90 degrees - e)
     - params
   * - tmode_feedthrough_v
     - test-mode output, +value in mode 5, -value in mode 6
     - params
   * - tmode_offset_v
     - the test mode's own offset, added in modes 5 and 6: the offset trim then leaves the normal null at 90 degrees + e - tmode_offset_v / G, and the swap trim cannot see it
     - params
   * - duty_error_s, duty_buffer_v, line_duty_drift_s
     - duty reading: mode 3 reads S(d) + b, mode 4 reads -S(d + drift) + b
     - params
   * - half_line_error_s
     - P2 to P4 delay less L to P2 at HTRIM 16 (stages 3 and 4 against stages 1 and 2)
     - params
   * - comparator_noise_v
     - input-referred rms noise, Gaussian, from `seed`
     - params
   * - extra_delay_s
     - seconds added to the line delay, a float or {band: seconds}; one period puts the loop at harmonic lock (S45/S135 read 1/1)
     - 0
   * - delay_wander
     - (amplitude_s, frequency_hz[, phase]) sine on the line delay
     - none
   * - vdd_step
     - (time_s, volts) step on VDD
     - none
   * - vdd_ripple
     - (pk_pk_v, frequency_hz[, phase]) sine on VDD
     - none

Cases that calibration cannot succeed on: a ``detector_offset_v`` or ``timing_offset_s`` large enough to push a trim search to a range end (for example ``detector_offset_v=0.15`` or ``timing_offset_s=30e-12``). Below range: a ``frequency_hz`` whose quarter period is longer than band 3 reaches at code 6 (2.0e9 at tt, where band 3 reaches 116.6 ps). Above range: a frequency whose quarter period is shorter than band 0 reaches at code 121 (band 0 gives 47.7 ps there at tt, so 5.5e9; ``extra_delay_s={0: 20e-12}`` makes 4.2e9 above range). ``params.delay_at_code(band, code, frequency_hz)`` gives the line delay to choose such cases.

Example loop with the RTL
-------------------------

::

   plant = model.Plant(params, 3.2e9, seed=1)
   for edge in range(20000):
       await RisingEdge(dut.CKDIV)
       outputs = {"code": int(dut.DAC.value), "band": band_from_bt(dut.BT.value), "ldo_en": int(dut.LDO_EN.value),
                  "trim": int(dut.TRIM.value), "mode": mode_register, "htrim": int(dut.HTRIM.value),
                  "dtrim": int(dut.DTRIM.value)}
       inputs = plant.update(outputs)
       dut.CMP.value, dut.S45.value, dut.S135.value = inputs["cmp"], inputs["s45"], inputs["s135"]


Sample the outputs just after the rising edge (after the logic has updated them) and set CMP, S45 and S135 before the next rising edge. The mode can be read from the register port or decoded back from LS, RS, DM and TMODE.

Other entry points
------------------

- ``model.Logic(registers, start="reset" | "offset" | "band_search" | "acquire", code, band, trim, htrim, dtrim)`` and ``model.run_loop(plant, logic, updates, until_lock)``: the Python reference of the sequencer.
- ``model.trajectory(params, preset_code, band, frequency_hz, threshold_mv, updates, window=16, seed=1, held_cmp=None, line_offset_s=0.0)``: the transistor loop run's start (settled at the preset code, acquire with 2 LSB steps until the first reversal, harmonic check, track with a lock window of 16, no comparator noise). ``threshold_mv`` is the comparator's threshold at the run's trim in mV at the filter output, as a comparator table gives it (``table[trim]``, with the comparator's own offset at code 64), or about ``(64 - trim) * params.trim_step_v * 1e3`` without a table. The loop settles with the tap at 90 degrees + e + D/G - threshold_mv / G, where e and D are the fitted ``timing_offset_s`` and ``detector_offset_v``. ``held_cmp`` (0 or 1) is a decision that the logic takes before the first update. ``line_offset_s`` is added to the delay of every band, which moves the lock code but not the settled tap error. Returns a dict with per-update lists ``code`` (after each update's decision), ``lock``, ``error_ps`` (tap error at each update's end), ``updates_s`` (time of each update from the start) and ``cycle_errors_ps`` (16 per update).
- ``model.model_error_pct(transistor_errors, model_errors, initial_error)``: 100 x the largest absolute difference of transistor and model over the absolute initial error, for two aligned trajectories of equal length; fails on unequal lengths, non-finite values or a zero initial error.

Comparison with the transistor loop
-----------------------------------

The loop bench runs ``model.trajectory`` beside the transistor loop run (``model_comparison`` in benches/loop.py). Both records hold one value an update, the mean 90-degree tap error over the input cycles between two CKDIV rising edges, from the first rising edge after the reset is released. ``model_error_pct`` is the largest difference between the two records in percent of the transistor run's initial error, the mean over the last five cycles before the release. The model starts from the run's preset code, band and trim, and from three further quantities of the transistor run:

.. list-table::
   :header-rows: 1

   * - quantity
     - taken from
     - argument
   * - decision held by the comparator's latch at the release
     - v(CMP) at the first CKDIV rising edge after the release
     - ``held_cmp``
   * - comparator threshold at the run's trim
     - the detector run's comparator table, ``table[trim]``
     - ``threshold_mv``
   * - delay of the whole deck against the model's
     - the open-loop probe's L to P2 less ``params.delay_at_code`` at the probe's band and code
     - ``line_offset_s``

The divider holds CKDIV low while the reset is low, so the comparator's latch keeps the decision it has at the start of the run, taken before the filter output has settled or carried in the preset. The logic's first edge after the release takes that decision, not one on the preset's filter output, and steps 2 LSB with it. The model takes the same decision before its first update, so its record also starts after one decision.

The comparator table holds the comparator's own offset at code 64, which is not in the fitted ``detector_offset_v``, so the absolute threshold is used rather than its difference from code 64. The model's detector nulls and test-mode terms are those of the bench's own whole-IP trims at its lock estimate (``whole_ip_model`` in benches/loop.py, the fit of the committed parameters applied to those runs), so the model settles where the whole IP's open-loop null lies at the run's trim. The model's line runs carry the line's loads but not the rest of the IP, and the DAC and regulator are fitted without the rest of the IP as well, so the whole deck puts the tap later at the same code. The bench already places its lock estimate with that probe, and the model's delay is moved onto the probe at the probe's code, so that the model locks at the same estimate.

