habqdll datasheet
=================

habqdll is an eight-phase delay-locked loop with a 128-code phase interpolator, the shared receive clock of a four-lane 12.8 Gb/s quarter-rate serial link on ASAP7 at 0.7 V. It takes a differential input clock of 2.5 to 4 GHz (3.2 GHz nominal) and gives eight phases 45 degrees apart and one interpolated output clock (CKOUT) that can be placed anywhere in the period in steps of 1/128 of a period. The loop locks the 90-degree tap of a four-stage regulated delay line to the input by nulling the DC output of a transmission-gate mixer that multiplies the line input by that tap. A StrongARM comparator reads the sign of the filtered product once every 16 input cycles, a digital integrator steps a 7-bit resistor-string DAC, and the DAC sets the reference of the regulator (VREG) that supplies the line. The same detector calibrates its own offset and timing offset and the line's second half and duty cycle through a selector ahead of the mixer.

This is a pre-layout design on the kit's predictive models. No block has a layout, and every transistor figure in this datasheet comes from schematic ngspice runs with the kit's BSIM-CMG models, ideal resistors and capacitors scaled over the corners and an estimated wire load of 0.15 fF on every local net.

.. figure:: block_diagram.png

   Blocks and their main signals. Drawn by scripts/block_diagram.py (``make datasheet``).

Function
--------

The receiver (rx) turns CKIN_P/N into CK/CKB on VREG for the line and into CKD on VDD for the divide-by-16 (div16), whose output CKDIV clocks the comparator and the logic. CKDIV runs with the regulator off, so the logic can start the regulator at cold start.

The line (dline) holds an input stage and four pseudo-differential inverter stages of 45 degrees each, all on VREG. Its taps are L/LB at the input and P0 to P7. Three switched MOS loads per stage (BT1 to BT3, thermometer) select one of four delay bands, band 0 the fastest. Within a band, VREG moves the delay, and VREG follows the DAC code: a lower code gives a lower VREG and a longer delay.

The detector consists of the selector (dsel), the mixer, a three-section RC low-pass (lpf) and the comparator (sacomp) with its 7-bit threshold trim. In normal mode the mixer multiplies L by P2, and the comparator output CMP is high when P2 is early. The false-lock sampler (flsamp) samples P1 and P3 on the rising edge of L and reads S45 = S135 = 0 only at the fundamental lock.

The interpolator (pi) selects two adjacent taps into buses A and B, and 16 slices mix them in 16 steps, so the 7-bit code PI[6:0] selects the octant (PI[6:4]) and the step within it (PI[3:0]). The output buffer (obuf) levels the interpolator output from VREG to VDD and drives CKOUT into 20 fF.

The logic (rtl/, SystemVerilog, top habqdll_logic) runs on CKDIV with one comparator decision an update. It contains the sequencer, the integrator, the calibration searches, the register port and the decoders of the DAC, band, detector and interpolator selects. In the benches it runs in ngspice through d_cosim with Icarus Verilog.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDD
     - 0.70 V ±5%
   * - Junction temperature
     - -40 to 105 °C
   * - Input clock
     - 2.5 to 4 GHz, differential; at ss, 105 °C an input near 4 GHz fails band search (ERROR), row guard_votes, unmet
   * - Input levels in the benches (loop, band, rx, spacing)
     - 0.3 to 0.6 V on each side, 25 ps edges, 50 Ω source
   * - CKOUT load
     - 20 fF
   * - Logic clock CKDIV
     - input / 16 (156 to 250 MHz)

Sign-off corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, resistors and capacitors +20%) and ff (0.735 V, -40 °C, resistors and capacitors -20%). The band rows also run each corner at -40 and 105 °C.

Ports
-----

The analog top is the subcircuit habqdll in spice/habqdll.sp. Every control input is driven by the logic at VDD swing, including those of blocks in the VREG domain. Buses are listed by their first and last pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - CKIN_P, CKIN_N
     - input
     - VDD
     - differential input clock into the receiver's pair
   * - CKOUT
     - output
     - VDD
     - interpolated output clock, 20 fF load
   * - RSTB
     - input
     - VDD
     - reset of the divider, active low (tied to the logic's RST_N)
   * - CKDIV
     - output
     - VDD
     - input clock divided by 16, clock of the comparator and the logic
   * - CMP
     - output
     - VDD
     - comparator decision, high when the 90-degree tap is early in normal mode
   * - S45, S135
     - output
     - VDD
     - false-lock samples of P1 and P3 on the edge of L, levelled up from VREG
   * - SB0 to SB16
     - input
     - VDD
     - DAC coarse tap selects, active low
   * - FB0 to FB8
     - input
     - VDD
     - DAC fine tap selects, active low
   * - LDO_EN
     - input
     - VDD
     - enable of the regulator and the DAC's reference
   * - BT1 to BT3
     - input
     - VDD
     - band loads of the line, thermometer (000 for band 0 to 111 for band 3)
   * - T0 to T6
     - input
     - VDD
     - comparator threshold trim, offset binary, 64 neutral
   * - TMODE
     - input
     - VDD
     - detector test mode, shorts the mixer's RF input for the offset trim
   * - LS0 to LS2, RS0 to RS2
     - input
     - VDD
     - LO and RF sources of the selector, one-hot (L/LB, P2/P6, P4/P0)
   * - DM
     - input
     - VDD
     - duty mode of the selector (RF rails held)
   * - HT0 to HT4
     - input
     - VDD
     - half-line trim, loads on stages 3 and 4
   * - DT0 to DT4
     - input
     - VDD
     - duty trim, legs on the input stage
   * - PA0 to PA3, PAB0 to PAB3
     - input
     - VDD
     - bus A tap select of the interpolator and its complement
   * - PB0 to PB3, PBB0 to PBB3
     - input
     - VDD
     - bus B tap select of the interpolator and its complement
   * - W0 to W15, WB0 to WB15
     - input
     - VDD
     - slices on bus B and their complement
   * - VDD
     - supply
     -
     - 0.70 V supply (VREG is generated inside and has no pin)
   * - VSS
     - ground
     -
     -

The logic's own ports (register port, LOCK, ERROR, the DAC code and the decoded selects) are listed in the logic description (Logic, Ports). Its port order is fixed, because benches/cosim.py maps the ports into d_cosim by position. CKOUT swings to VDD, while the eight taps and the interpolator output swing to VREG (about 0.43 to 0.54 V at tt from the band bench, Design notes, Window reference).

Registers
---------

The register port (REG_ADDR[3:0], REG_WDATA[7:0], REG_WE) is written on the rising CKDIV edge that samples REG_WE, and REG_RDATA is read combinationally. The trim registers are also written by the sequencer, and a sequencer result written in the same cycle as a port write to the same trim wins. Unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Reset
     - Description
   * - 0x0
     - PI_CODE
     - [6:0]
     - 0
     - interpolator code
   * - 0x1
     - BAND
     - [1:0]
     - 0
     - band used in bypass
   * - 0x2
     - TRIM
     - [6:0]
     - 64 (PRESET_TRIM)
     - comparator trim, set by the offset and swap trims
   * - 0x3
     - STEP
     - [3:0]
     - 8
     - equal decisions for one track step (0 steps every update)
   * - 0x4
     - SLEW
     - [7:0]
     - 32
     - equal decisions after which every update steps
   * - 0x5
     - WINDOW
     - [7:0]
     - 64 (PRESET_WINDOW)
     - lock window in updates
   * - 0x6
     - CONTROL
     - [0] hold, [1] bypass, [2] to [6] skip offset, swap, half-line, duty trim and harmonic check
     - 0 (PRESET_SKIP in [6:2])
     - modes and skipped steps
   * - 0x7
     - BYPASS_CODE
     - [6:0]
     - 121 (PRESET_CODE)
     - DAC code in bypass
   * - 0x8
     - WAIT
     - [7:0]
     - 128
     - regulator wait in units of 64 CKDIV cycles
   * - 0x9
     - STATE
     - [3:0] state, [5:4] band in use, [7] acquire restarted
     - read only
     - sequencer state
   * - 0xA
     - CODE
     - [6:0]
     - read only
     - DAC code
   * - 0xB
     - STATUS
     - [0] LOCK, [1] ERROR, [2] tracking, [3] LDO_EN, [4] CMP, [5] S45, [6] S135
     - read only
     - status
   * - 0xC
     - DETECT
     - [2:0]
     - 0
     - detector mode outside the calibration states (0 normal)
   * - 0xD
     - HTRIM
     - [4:0]
     - 16 (PRESET_HTRIM)
     - half-line trim, set by the half-line trim
   * - 0xE
     - DTRIM
     - [4:0]
     - 16 (PRESET_DTRIM)
     - duty trim, set by the duty trim
   * - 0xF
     - OFFSET
     - [6:0]
     - 64 (PRESET_TRIM)
     - offset trim V0, the reference of the swap trim

The presets are module parameters of habqdll_logic (Logic, Presets). During a search the TRIM, HTRIM and DTRIM pins carry the trial code while the registers keep their values.

Sequencer
---------

After reset the sequencer brings the regulator up, trims the detector, finds the band, acquires, runs the remaining trims, checks for harmonic lock and tracks. LOCK is asserted only in track. The state code is readable in STATE[3:0].

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Exit
   * - reset
     - reset
     - DAC code 121, band 0, regulator off, LOCK and ERROR low
     - RST_N released
   * - 0
     - regulator up
     - LDO_EN high, DAC held
     - WAIT × 64 cycles (8192 after reset)
   * - 1
     - offset trim
     - TRIM searched with TMODE in both port configurations
     - band search, or ERROR if a search ends at code 0 or 127
   * - 2
     - band search
     - bands 0 to 3 in turn, 8 decisions at code 121, then 8 at code 6
     - the first band that reads early at 121 and late at 6, or ERROR above or below range
   * - 3
     - acquire
     - from code 6 after band search, else from the held or guard code: 2 LSB an update until the first reversal, then 1 LSB
     - 4 reversals, while 512 updates without them restart acquire once and then raise ERROR
   * - 4
     - swap trim
     - code held, TRIM searched in normal and swapped modes
     - reacquire, or ERROR at a range end
   * - 5
     - half-line trim
     - code held, HTRIM searched in half-line mode
     - duty trim
   * - 6
     - duty trim
     - code held, TRIM searched in both duty modes, then DTRIM
     - reacquire
   * - 7
     - harmonic check
     - 8 samples of S45 and S135 with the integrator running
     - track, or acquire in the next faster band (ERROR in band 0)
   * - 8
     - track
     - a 1 LSB step after STEP equal decisions, every update after SLEW
     - LOCK once the code stays within ±2 LSB for WINDOW updates
   * - 9
     - bypass
     - DAC code and band from BYPASS_CODE and BAND
     - bypass cleared: acquire, harmonic check, track

The default regulator wait lets the DAC's reference, which rises behind its RC filter once LDO_EN is high, settle before band search reads code 121 (Logic, Sequencer): on transistors at ss, 105 °C VREF comes within 1 LSB of code 121 19.9 µs after LDO_EN (schematic run outside CI, Design notes, Start of the reference), within the 32.8 µs of 8192 updates at 4 GHz. With the reference settled, band 0 still reads late at code 121 at 4 GHz at ss, 105 °C on transistors, so band search raises ERROR (above range) there (guard bench, row guard_votes, unmet). From reset to LOCK a cold start takes 8845 to 8935 updates in the loop model with the committed fits of tt, ss and ff, which is 35.4 to 35.6 µs at 4 GHz and 57.0 to 57.2 µs at 2.5 GHz (``model.cold_start``, seed 1, row cold_start_lock). The model's vote at band 0's fast guard at 4 GHz at ss has 0.17 ps of margin against 0.32 ps of comparator noise, so it goes either way with the draws: the cold start (seed 1) locks, so row cold_start_lock does not show the transistors' failing guard vote, while the model bench's lock-time case at 4 GHz (seed 1) raises ERROR (row lock_time, unmet at ss).

Band search always starts at the shortest delay of band 0 (code 121), so the first null met is the fundamental. The 270-degree crossing reads the other way round at the two guard codes and is never accepted. Every calibration reading is a vote of 8 decisions, and the decisions of a settling time after each change are ignored (Logic, Searches and votes).

.. figure:: timing/startup.png

   Cold start from reset through the regulator wait, the calibrations and band search to LOCK.

Lock and loss of lock
   LOCK is set once WINDOW updates in a row keep the code within 2 LSB of the code at the start of the window. A held LOCK clears only when the code leaves 4 LSB of an anchor, which follows the code by 1 LSB a window, so that a 35 mV VDD step does not drop it (row vdd_step_lock). A failed set of false-lock samples in track relocks from the preset through band search.

   .. figure:: timing/relock.png

      Loss of lock and relock after the input moves.

Band hand-over
   A code at 127 with CMP low, or at 0 with CMP high, reads outward. After 16 outward updates in a row the band is handed over (from code 127 to the next faster band at code 6, from code 0 to the next slower band at code 121) and the integrator acquires with LOCK low. Where there is no neighbour, 32 outward updates relock from the preset, and band search then raises ERROR if the input has left the range.

   .. figure:: timing/handover.png

      Hand-over to a neighbouring band at a DAC range end.

Hold
   CONTROL[0] freezes the sequencer, its counters and the integrator in every state and keeps LOCK. Hand-over and loss of lock cannot fire in hold. A DETECT value other than 0 acts as hold in acquire, harmonic check and track.

   .. figure:: timing/hold.png

      Hold asserted and released in track, with the code frozen and LOCK kept.

Bypass
   CONTROL[1] takes precedence over hold. The DAC code and band come from BYPASS_CODE and BAND, and the integrator is loaded with BYPASS_CODE on every update. Clearing bypass starts acquire from BYPASS_CODE in band BAND, followed by the harmonic check and track. Calibration steps that had not run by then are not run.

   .. figure:: timing/bypass.png

      Bypass entered and left, with acquire from the bypass code.

ERROR
   ERROR is raised when the offset or swap search ends at a range end, when band search finds the input above or below range (also in a relock), when acquire times out twice, when the harmonic check fails in band 0, and when a hand-over after a failed harmonic check goes toward the slower band. It holds until reset. The sequencer stays in the failing state, so STATE names the step, and the band and code tell an above-range input (band 0, code 121) from a below-range one (band 3). With ERROR the integrator is held and LOCK is low, while bypass still drives the DAC and band.

   .. figure:: timing/error.png

      ERROR raised by band search for an input below range.

Calibration
-----------

Mismatch puts errors where the 90-degree lock cannot see them, so the detector measures them itself through the selector. Every trim runs at power-up in the order below, and again after a failed harmonic check. Each can be skipped by a CONTROL bit, and each result is readable and writable through its register.

.. list-table::
   :header-rows: 1

   * - Trim
     - Removes
     - Runs
     - Detector mode
     - Result
   * - offset
     - DC offset of mixer, filter and comparator
     - after the regulator wait, before band search
     - 5 and 6 (TMODE, RF shorted, both port configurations)
     - TRIM = OFFSET = mean of the two searches (V0)
   * - port swap
     - timing offset of the detector path, the null shift between the LO and RF paths
     - after the first acquire, line held at the acquired code
     - 0 and 1 (ports swapped)
     - TRIM = V0 − (Vs − Vn)/2
   * - half-line
     - delay error of stages 3 and 4, so that P4 lies 90 degrees after P2
     - after the reacquire that follows the swap trim
     - 2 (P2 against P4)
     - HTRIM
   * - duty
     - high-time error of L, which moves the junction spacings P0 to P1 and P4 to P5
     - after the half-line trim
     - 3 and 4 (duty, L and P4 polarities)
     - DTRIM

The offset trim takes the mean of both port configurations because the test-mode output changes sign with the ports. The swap trim reads the null in both port configurations at the held code, and the half difference of the two trim codes is the detector's timing offset in trim codes. In duty mode the reading of each polarity carries the LO buffer's own term, which cancels only in the mean of both, so the comparator is set to that mean before DTRIM is searched. After the duty trim TRIM returns to its swap-trim value and the line reacquires. The logic description (Logic, Calibration arithmetic) gives the arithmetic and the search lengths.

Performance
-----------

The table is generated by scripts/datasheet_figures.py from the report of the clean-clone CI run of commit 5318a90 (``bash .ci/run`` with an empty HOME, which ran ``signoff run`` on signoff/habqdll.toml), with the per-corner values that the run wrote beside its report. Specification rows come from the locked limits, project rows from signoff/habqdll.toml. A blank corner is one at which the row does not apply. A row without a value is marked "no value" and is never a pass. signoff keeps no value of a row at any corner when one corner gave none, so lock_time shows none, while that run's model bench printed 3.7248 us at tt and 3.648 us at ff and raised ERROR at 4 GHz at ss. The reason for every miss is in signoff/pending.

The Source column says where a figure comes from:

* transistors: a schematic ngspice run of the blocks named by its bench, with no layout extracted.
* model: the sampled z-domain loop model (habqdll/model.py), fitted from block benches at the same corner.
* estimate from transistor .noise: the random jitter, estimated from .noise at the cycle's bias points and stage sensitivities from charge kicks, never a measured jitter.
* model against transistors: the model's phase-step response compared with the transistor loop run.
* logic: the RTL in its own benches (cocotb under Verilator around the model, Icarus reset test, OpenROAD flow).

.. include:: datasheet_figures.rst

Notes on the table:

* Mismatch figures (``tap_spacing``, ``duty_mean_error`` and the detector part of ``static_error``) are the larger of the worst seed and \|mean\| + 3σ over seeds 1 to 12, with a threshold offset of 15 mV × sqrt(2/nfin) on every device. ``static_error_second_draws`` takes the detector part from a second set of twelve draws (seeds 1001 to 1012), and ``calibration_range_ends`` counts the draws of both sets whose offset or swap search ends at code 0 or 127. The detector's slopes are read along the line's supply path, as the loop moves the tap.
* The loop run starts 13 to 16 codes from lock with the trims that the bench's own calibration of the nominal detector on the whole IP finds, and the lock window register at 16. The model shows the default window of 64.
* ``power`` is the power of the transistor blocks at 3.2 GHz in lock at tt. The logic's power from the OpenROAD flow is the ``logic_power`` row, and the two add to 3.815 mW at tt against 6 mW.

Plots
-----

.. figure:: lock_tt.png

   Lock transient of the transistor loop at tt (DAC code and 90-degree tap error against time). Drawn by ``python3 scripts/plots.py lock build/runs/tt_25/loop doc/lock_tt.png`` from a run of ``HABQDLL_CORNER=tt python3 benches/loop.py`` (transistors, schematic), and committed with commit d21d5d3.

.. figure:: band_tuning_tt.png

   Delay from L to P2 against DAC code for the four bands at tt, 105 °C, with a 2.5 GHz input. Drawn by ``scripts/plots.py band`` from the band bench of the CI sign-off run of commit a3e0020 (transistors, schematic). Only codes 0, 6, 121 and 127 are measured, and straight lines join them, although the delay is convex in the code.

.. figure:: jitter_sources_tt.png

   Random jitter by source at tt, 1 MHz to 1.6 GHz, against the budget of each source. Drawn by scripts/plot_jitter.py from a run of ``HABQDLL_CORNER=tt python3 benches/noise.py`` (estimate from transistor .noise and charge-kick sensitivities), and committed with commit d21d5d3. The plot's VREG budget of 0.15 ps predates the 0.3 ps of the present plan.

Area
----

The area is printed and not gated. The analog area is an estimate, because no block has a layout. scripts/area.py reads spice/\*.sp, counts the fins of every device through the hierarchy below each instance of the top, and adds the capacitors by value. The fin and gate pitches are ASAP7's, while the layout factor and both capacitor densities are assumptions, none of them taken from the kit:

* a fin footprint of one fin pitch (27 nm) by two contacted gate pitches (2 × 54 nm), times 3 for wells, diffusion breaks, guard rings and local wiring, which gives 0.0087 µm² a fin.
* 10 fF/µm² for MOS capacitors, which the design means for every capacitor of 1 pF or more (decoupling on VREG, the reference and bias filters, the receiver's supply filter).
* 2 fF/µm² for metal capacitors, which the design means for every capacitor under 1 pF (trims, the mixing node, the filter sections and the coupling capacitors).

Wire-load capacitors are no devices and are left out. Resistors are listed but not in the area, because the kit has no resistor device to size them from.

.. include:: datasheet_area.rst

The estimate from ``python3 scripts/area.py`` on the netlists of this tree is about 0.042 mm². The capacitors take almost all of it: 384 pF of MOS capacitance (200 pF on VREG, the reference filter's 150 pF, the reference amplifier's 20 pF compensation and 14 pF in smaller filters, 12 pF of them on the receiver's load supply) against about 58,000 fins.

Logic area
   336.9 µm² in 2925 cells (250 flip-flops), from the flow bench's routed layout of the logic (``make flow``, the OpenROAD flow of the asap7 platform at 35% core utilisation; design notes, section Logic layout). The block's own floorplan, core margin included, is larger.
