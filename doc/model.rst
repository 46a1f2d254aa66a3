Loop model
==========

``habqdll/model.py`` holds the plant (``Plant``), the parameters (``Params``), a Python reference of the logic (``Logic``) and the figures built on them. The logic bench (benches/rtl.py) runs the RTL under Verilator in place of ``Logic`` and drives ``Plant`` once per CKDIV rising edge. The model bench (benches/model.py) fits the parameters at a corner from short block runs and prints the model's rows; the loop bench fits them again at its own corner and compares the model's settling with the transistors' (model_error_pct).

Parameters
----------

::

   from habqdll import model
   params = model.Params.load("build/runs/tt_25/model/model_params.json")   # written by benches/model.py
   # or, inside a bench that measures its own corner:
   from benches import model as modelbench
   params, details = modelbench.fit_for_corner(folder)   # runs the short block benches


``Params.load`` fails (``model.ModelError``) on a missing file, garbled JSON, a missing or unknown field, or a value that is not finite. A copy fitted at tt is committed as ``tests/cases/model_params_tt.json`` for benches that do not run ngspice. ``habqdll/params/tt.json`` is the fit of the present circuit at tt, written by ``make model-params``; ``python3 benches/model.py --check habqdll/params/tt.json`` runs the DAC sweep and the reference step again (under a minute) and fails when VREF moves by more than 0.2 mV at any code or the reference time constant by more than 2%, printing the tracking bandwidth of the fresh curve. The two tt copies agree to a few parts in 10^4; the logic bench still reads the older one.

The loop bench fits the model for 3.2 GHz alone (``fit_for_corner(folder, lean=True)``): bands 0 to 2 at 3.2 GHz, without band 3 and the period slopes. Such a fit has ``bands_measured = 3``, holds NaN in the rows it did not measure, and raises ``ModelError`` when a band or a frequency it did not measure is asked for.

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
- ``model.trajectory(params, preset_code, band, frequency_hz, trim_mv_offset, updates, window=16)``: the transistor loop run's start (settled at the preset code, acquire with 2 LSB steps until the first reversal, harmonic check, track with a lock window of 16, no comparator noise). ``trim_mv_offset`` is the comparator threshold at the preset trim less the threshold at code 64, in mV at the filter output (from a comparator table, ``table[trim] - table[64]``, or about ``(64 - trim) * params.trim_step_v * 1e3``): the loop settles with the tap at 90 degrees + e + D/G - trim_mv_offset / G, where e and D are the fitted ``timing_offset_s`` and ``detector_offset_v``. Returns a dict with per-update lists ``code``, ``lock``, ``error_ps`` (tap error at each update's end), ``updates_s`` (time of each update from the start) and ``cycle_errors_ps`` (16 per update).
- ``model.model_error_pct(transistor_errors, model_errors, initial_error)``: 100 x max |transistor - model| / |initial error|, for two aligned trajectories of equal length; fails on unequal lengths, non-finite values or a zero initial error.
