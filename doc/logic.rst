Logic
=====

The logic runs on CKDIV (the input clock divided by 16, one update a cycle) with an asynchronous active-low reset (RST_N). It contains the sequencer, the integrator that drives the DAC code, the register port and the decoders of the DAC, band, detector and interpolator selects. Every flop has an asynchronous reset. CMP is sampled on each rising CKDIV edge, one decision an update.

CMP high in normal mode means that the 90-degree tap is early. The code then goes down, because a lower code gives a lower VREG and a longer delay. Band 0 is the fastest band and band 3 the slowest. The comparator's threshold falls as TRIM rises, so CMP reads high more readily at a higher TRIM. TRIM is offset binary with code 64 neutral. HTRIM and DTRIM are 5-bit with code 16 at the centre. A higher HTRIM code gives more delay in stages 3 and 4, and a higher DTRIM code gives L a longer high time.

Sequencer
---------

After reset the sequencer enables the regulator, trims the detector's offset, finds the band, acquires, runs the swap, half-line and duty trims, checks for harmonic lock and then tracks. LOCK is asserted only in track. The state is readable at address 0x9.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Exit
   * - (reset)
     - reset
     - DAC code 121, band 0, regulator off, LOCK and ERROR low, trims at their presets
     - RST_N released
   * - 0
     - regulator up
     - LDO_EN high from the first edge after reset, DAC held
     - WAIT × 64 cycles (8192 at reset); to offset trim, or band search when the offset trim is skipped
   * - 1
     - offset trim
     - TMODE with normal ports (mode 5), then swapped ports (mode 6); a 7-bit TRIM search in each, 8 decisions a bit; TRIM and OFFSET set to the mean of the two codes
     - band search; ERROR when either search ends at code 0 or 127
   * - 2
     - band search
     - bands 0 to 3 in turn, 8 decisions at code 121 and then 8 at code 6, normal mode
     - the first band read (+ at 121, − at 6) goes to acquire at code 6, where the search left it; − at 121 in band 0 is above range and no band accepted is below range, both ERROR
   * - 3
     - acquire
     - integrator steps 2 LSB an update until the first reversal from the third decision on, then 1 LSB
     - after 4 reversals: the next calibration step owed, else harmonic check (track when that is skipped); 512 updates without them restart acquire once from its start code and band, the second time ERROR
   * - 4
     - swap trim
     - code held; normal mode, 2-bit TRIM search from V0 − 2, 8 decisions a bit, giving Vn; swap mode (mode 1), 7-bit TRIM search, 8 decisions a bit, giving Vs; TRIM set to V0 − (Vs − Vn)/2
     - reacquire at the held code; ERROR when Vs is 0 or 127 or the result leaves 0 to 127
   * - 5
     - half-line trim
     - code held, half-line mode (mode 2), comparator at the calibrated TRIM, 5-bit HTRIM search, 8 decisions a bit
     - duty trim, or reacquire when the duty trim is skipped
   * - 6
     - duty trim
     - code held; TRIM searched in mode 3 and in mode 4 (7 bits, 8 decisions a bit), then DTRIM searched in mode 3 (5 bits, 8 decisions a bit) with TRIM at the mean of those two codes; TRIM back to its register value
     - reacquire at the held code
   * - 7
     - harmonic check
     - integrator keeps running with the track rules; 8 samples of the synchronised S45 and S135
     - at least 5 samples of S45 = S135 = 0: track; else acquire in the next faster band from code 121 with the calibration steps owed again, ERROR in band 0
   * - 8
     - track
     - integrator tracks; the sampler keeps being read in sets of 8 samples
     - LOCK after the code has stayed within ±2 LSB for WINDOW updates, held while it stays within ±4 LSB of an anchor that follows it by 1 LSB a window; a failed set of samples relocks from the preset (band search)
   * - 9
     - bypass
     - DAC code from BYPASS_CODE, band from BAND, integrator loaded with BYPASS_CODE
     - bypass cleared: acquire from BYPASS_CODE in band BAND, then harmonic check and track

The regulator wait lets the DAC's reference settle before band search reads band 0 at code 121. The reference starts with LDO_EN behind its RC filter, whose time constant is 3.58 µs in the committed ss fit, so in the loop model VREF at code 121 comes within 1 LSB of its final value 23 µs after LDO_EN rises (3.58 µs × ln(547 mV / 0.88 mV)). The reset value of WAIT gives 8192 updates, 32.8 µs at 4 GHz and 52.4 µs at 2.5 GHz. A shorter wait leaves VREF low at ss, band 0 then reads late at its fast guard at 4 GHz, and band search raises ERROR (above range). In the loop model (``model.cold_start``, seed 1, committed ss fit) a wait of 2048 updates does this at 3.8, 3.9 and 4 GHz, while 3.7 GHz locks. The model bench's row cold_start_lock runs the cold start from reset at 2.5 and 4 GHz.

"+" at a guard code means CMP high there (the tap is early, more delay is needed) and "−" means CMP low (the tap is late). A band is accepted only when the tap is early at code 121, its shortest delay, and late at code 6, its longest, so that the null lies between the guards on the stable side. The reverse reading (− at 121, + at 6) is the 270-degree crossing and is not accepted. Band search always starts at the shortest delay of band 0, which is the shortest-delay preset: the first null met from there is the fundamental.

Acquire ends after four reversals of the decision. The steps owed after an acquire depend on how it was entered. After band search or a failed harmonic check, the swap trim follows, then a reacquire, the half-line and duty trims and a second reacquire. After a reacquire that follows the duty trim, a band hand-over, a restart or bypass, the harmonic check follows directly. Before the swap trim, acquire runs with TRIM at the offset trim V0, because the swap arithmetic assumes that the line was locked there.

Range ends
^^^^^^^^^^

A code at 127 with CMP low, or at 0 with CMP high, reads outward. In acquire, harmonic check and track the sequencer counts consecutive updates that read outward.

* After 16 such updates the band is handed over. The comparator's noise, about one code at the filter, gives runs of eight outward decisions when the null lies half a code from a range end, so a count of 8 handed over a band that held the null. From code 127 the next faster band is loaded at code 6, and from code 0 the next slower band at code 121. The integrator then acquires (LOCK low). A hand-over inside acquire keeps the acquire update count, so bands that hand the code back and forth across a gap end in the acquire time-out. The time-out compares the count as at least its limit, because a hand-over on the limit's own edge takes priority and the count passes the limit on its load edge.
* Where there is no neighbour (code 127 in band 0, code 0 in band 3), 32 such updates relock from the preset through band search. That search raises ERROR when the input has left the range.
* After a failed harmonic check, a hand-over toward the slower band raises ERROR. The faster band cannot then reach the null that the slower one held only as a harmonic.

Loss of lock within the band is left to the integrator: a held LOCK falls as soon as the code leaves ±4 LSB of its anchor, and the lock window restarts in track.

Hold, bypass and errors
^^^^^^^^^^^^^^^^^^^^^^^

Hold (CONTROL[0]) freezes the sequencer, its counters and the integrator in every state, and keeps LOCK. Hand-over and loss of lock cannot fire in hold, because their counters do not move. A DETECT register value other than 0 acts as hold in acquire, harmonic check and track, because the comparator then reads something other than the lock error. In the calibration states the sequencer sets the detector mode itself and the DETECT register is ignored.

Bypass (CONTROL[1]) takes precedence over hold. While it is set, the DAC code and band come straight from BYPASS_CODE and BAND, and the integrator is loaded with BYPASS_CODE on every update. Clearing it starts acquire from BYPASS_CODE in band BAND. Calibration steps that had not run by then are not run.

ERROR holds until reset. The sequencer stays in the state that raised it, so the STATE register names the failing step, the band field of STATE and the DAC code tell the above-range case (band 0, code 121) from the below-range case (band 3). With ERROR the integrator is held, LOCK is low, no trim is overridden and the detector follows the DETECT register. Bypass still drives the DAC and band.

Searches and votes
------------------

Every calibration reading is a vote of 8 decisions. A vote reads high when more than half of its decisions are high, and a tie reads low. After each change the decisions of a settling time are ignored, counted from the first decision whose evaluation starts on the edge of the change. The decision on the edge that takes the result is not counted either, so a trial lasts the ignored decisions, 8 counted ones and one more update.

.. list-table::
   :header-rows: 1

   * - After
     - Decisions ignored
   * - a new TRIM trial
     - 1
   * - a new HTRIM or DTRIM trial
     - 3
   * - a change of detector mode (first trial of a search)
     - 4
   * - a new DAC code or band (band search)
     - 4
   * - entering the harmonic check or a new set of samples in track
     - 1, after a two-flop synchroniser on S45 and S135

The settling after a code, band or mode change is set by the filter's two time constants (0.7 and 1.9 ns in the tt fit, which stand for the filter's three sections), against which the regulator (640 MHz, damping 0.79) is fast. In the loop model at 4 GHz (4 ns an update) the largest band-search swing, 206 mV at the comparator from code 121 to code 6 in band 1, is within 0.014 trim steps of its final value at the fifth decision and within 0.12 steps at the fourth. Mode changes at the null move the comparator input by 27 mV or less. Both figures come from the model's plant with the tt fit (habqdll/params/tt.json) and its noise off. The regulator's fit comes from a step of four codes, so the settling of a full-range code step on transistors has not been measured.

A vote of 8 decisions against one of 16 changes the calibration little at the comparator noise expected. In the loop model (lock_time at 3.2 GHz, tt fit, seeds 1 to 40) the swap-trim result spread by 0.31 codes (standard deviation) with either count at 0.5 mV rms of noise, by 0.57 against 0.45 codes at 1.3 mV and by 0.67 against 0.55 codes at 2.2 mV. The mean tap error over the lock window spread by 0.13 against 0.10 ps at 1.3 mV and 0.17 against 0.13 ps at 2.2 mV, with a largest error of 0.41 ps (votes of 8, 2.2 mV).

The searches are successive approximations from the most significant bit down, starting at code 64 (7 bits) or 16 (5 bits). A TRIM or DTRIM trial bit is kept when the vote reads low, so the search ends at the highest code that still reads low. An HTRIM trial bit is kept when the vote reads high, because a higher HTRIM delays P4 and turns CMP low. A search that ends at 0 or 127 has not found a flip within the range.

The reference search of the swap trim covers only the four codes from V0 − 2 to V0 + 1 (from 0 to 3 when V0 is below 2, and from 124 to 127 when it is above 125), with votes of 8 decisions. A result at either end of this window is used as it is and raises no ERROR.

A 7-bit search takes 74 updates (13 for the first trial, 10 for each later one and one to take the result), a 5-bit HTRIM or DTRIM search 62 (13, then 12 for each later trial, and one), the swap reference 24 and a guard code of the band search 13. In the Icarus harness of tests/test_rtl.py (logic alone, behavioural detector, null in band 1) the cold start took 8192 updates for the regulator wait, 148 for the offset trim, 52 for the band search, 98 for the swap trim, 62 for the half-line trim, 210 for the duty trim (74, 74 and 62), 10 for the harmonic check and 7 or 8 for each reacquire near the null. From the end of the offset trim to LOCK it took 533 updates with the default lock window of 64, which is 2.7 µs at 3.2 GHz (5 ns an update) and 3.4 µs at 2.5 GHz. Acquire after band search starts from code 6, where the search's last vote left the code, and not from code 121. The slowest inputs need the most band search (three rejected bands for 2.5 GHz in band 3) and lock near the slow end of their band, so this start shortens the worst lock time of the model from 4.03 to 3.67 µs at ff, 3.75 to 3.60 µs at ss and 3.88 to 3.71 µs at tt (model, fits of the clean-clone CI run of commit 0d9739b), while a lock near code 121 takes up to about 60 updates longer than before. Each further band that band search rejects adds up to 26 updates.

Calibration arithmetic
----------------------

All trims are in codes.

Offset trim
   The TMODE output changes sign with the ports, so the offset trim takes the mean of both configurations: V0 = (C5 + C6) / 2, with a half rounded up, where C5 and C6 are the search results in modes 5 and 6. V0 is written to TRIM and to OFFSET.

Swap trim
   The line is held at the code where the acquire at TRIM = V0 ended. The normal-mode search gives the flip Vn there and the swap search gives Vs. The readings of the two port configurations stay 2e apart wherever the line is held, so Vs − Vn is 2e in trim codes, and TRIM is set to V0 − (Vs − Vn)/2, which puts the normal null at 90 degrees. The half is truncated toward zero, which rounds it toward V0. For example, V0 = 54, Vn = 54 and Vs = 67 give 48, and V0 = 54, Vn = 55 and Vs = 41 give 61.

   The held code is one of the two codes about the null of V0 and can lie up to one code from it, which moves Vs by one to two trim codes in the model at tt. Vn moves with it, so the difference does not depend on the held code. habqdll/calibration.py holds the line exactly at the null of V0, so there Vn = V0 and its swap_code uses V0 in place of Vn.

Half-line trim
   In half-line mode (LO = P2, RF = P4) the comparator runs at the calibrated TRIM. The search ends at the highest HTRIM whose vote still reads high, where P4 is still early on P2.

Duty trim
   In duty mode the reading is d + b on L/LB (mode 3) and −d + b on P4/P0 (mode 4), in the comparator's sense, with d the high-time error of L and b the LO buffer's own term. b cancels only in the mean of both polarities. TRIM is searched in mode 3 (code T3) and in mode 4 (code T4), and the comparator is set to (T3 + T4) / 2 (half rounded up), where it flips at a reading of b. DTRIM is then searched in mode 3, where CMP rises with DTRIM, and ends at the highest DTRIM that reads low, which is d = 0. TRIM then returns to the swap-trim value. No ERROR is raised in the duty trim.

Integrator
----------

In acquire the integrator steps on every update: 2 LSB until the first reversal of the decision (the update of the first reversal steps 1 LSB), then 1 LSB. The first decision after a load is never a reversal, and a reversal on the second decision does not end the 2 LSB steps, because the first two decisions still read the filter as it was before the load (the transistor loop run's first decision read the preset's filter state and cut the coarse steps short). After 4 reversals it tracks. In track a step of 1 LSB follows STEP equal decisions in a row, and every update steps once SLEW equal decisions have been seen. A STEP of 0 steps on every update. The code is clamped at 0 and 127.

The lock window starts when tracking starts. LOCK is set once WINDOW updates in a row keep the code within 2 LSB of the code at the start of the window. A held LOCK clears only when the code leaves 4 LSB of its anchor, and at the end of every further window the anchor moves 1 LSB toward the code. A VDD step of 35 mV moves the reference by about 3 codes over microseconds and the regulator's direct path by about 1 more, which the ±2 LSB window of the first rule turned into a relock at ss in the loop model; the walk after a frequency change still outruns the anchor and clears LOCK. Outside track LOCK is forced low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CKDIV, RST_N
     - in
     - logic clock, asynchronous reset (active low)
   * - CMP
     - in
     - comparator decision, high when the 90-degree tap is early in normal mode
   * - S45, S135
     - in
     - false-lock sampler outputs, synchronised inside (two flops each)
   * - REG_ADDR[3:0], REG_WDATA[7:0], REG_WE
     - in
     - register port, written on the rising CKDIV edge while REG_WE is high
   * - DAC[6:0], SB[16:0], FB[8:0]
     - out
     - DAC code and its decoded selects (active low): SB closes coarse taps seg and seg + 1, FB the fine tap, counted from the top in odd segments
   * - BT[3:1]
     - out
     - thermometer band loads
   * - TRIM[6:0], TMODE
     - out
     - comparator trim and detector test mode
   * - LS[2:0], RS[2:0], DM
     - out
     - detector selector sources, one-hot (bit 0 L/LB, bit 1 P2/P6, bit 2 P4/P0), and duty mode
   * - HTRIM[4:0], DTRIM[4:0]
     - out
     - half-line trim of stages 3 and 4, duty trim of the input stage (pins HT0 to HT4, DT0 to DT4)
   * - LDO_EN
     - out
     - regulator and reference enable
   * - PI[6:0], PA, PAB, PB, PBB [3:0], W, WB [15:0]
     - out
     - interpolator code and its decoded phase and slice selects
   * - LOCK, ERROR
     - out
     - lock flag, calibration error
   * - REG_RDATA[7:0]
     - out
     - register read data of REG_ADDR (combinational)

The port order of habqdll_logic is fixed, because benches/cosim.py maps the ports into d_cosim by position.

Detector modes
--------------

The sequencer sets the detector mode in its calibration states, and the DETECT register sets it elsewhere.

.. list-table::
   :header-rows: 1

   * - Mode
     - Name
     - LO source (LS)
     - RF source (RS)
     - DM
     - TMODE
   * - 0
     - normal
     - L/LB
     - P2/P6
     - 0
     - 0
   * - 1
     - swap
     - P2/P6
     - L/LB
     - 0
     - 0
   * - 2
     - half-line
     - P2/P6
     - P4/P0
     - 0
     - 0
   * - 3
     - duty, L
     - L/LB
     - P2/P6, rails held
     - 1
     - 0
   * - 4
     - duty, P4
     - P4/P0
     - P2/P6, rails held
     - 1
     - 0
   * - 5
     - offset trim
     - L/LB
     - P2/P6, shorted
     - 0
     - 1
   * - 6
     - offset trim, ports swapped
     - P2/P6
     - L/LB, shorted
     - 0
     - 1
   * - 7
     - unused, decoded as normal
     - L/LB
     - P2/P6
     - 0
     - 0

Registers
---------

Writes take effect on the CKDIV edge that samples REG_WE. A result of the sequencer written in the same cycle as a port write to the same trim wins. During a search the TRIM, HTRIM and DTRIM pins show the trial code while the registers keep their values. In band search and in the acquire before the swap trim the TRIM pin shows OFFSET.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Field
     - Reset
     - Access
   * - 0x0
     - PI_CODE
     - [6:0] interpolator code
     - 0
     - read, write
   * - 0x1
     - BAND
     - [1:0] band in bypass
     - 0
     - read, write
   * - 0x2
     - TRIM
     - [6:0] comparator trim
     - PRESET_TRIM (64)
     - read, write, set by the offset and swap trims
   * - 0x3
     - STEP
     - [3:0] equal decisions a track step
     - 8
     - read, write
   * - 0x4
     - SLEW
     - [7:0] equal decisions after which every update steps
     - 32
     - read, write
   * - 0x5
     - WINDOW
     - [7:0] lock window in updates
     - PRESET_WINDOW (64)
     - read, write
   * - 0x6
     - CONTROL
     - [0] hold, [1] bypass, [2] skip offset trim, [3] skip swap trim, [4] skip half-line trim, [5] skip duty trim, [6] skip harmonic check
     - PRESET_SKIP in [6:2] (0), hold and bypass 0
     - read, write
   * - 0x7
     - BYPASS_CODE
     - [6:0] DAC code in bypass
     - PRESET_CODE (121)
     - read, write
   * - 0x8
     - WAIT
     - [7:0] regulator wait in units of 64 CKDIV cycles
     - 128 (8192 cycles)
     - read, write
   * - 0x9
     - STATE
     - [3:0] sequencer state, [5:4] band in use, [7] acquire restarted
     -
     - read
   * - 0xA
     - CODE
     - [6:0] DAC code
     -
     - read
   * - 0xB
     - STATUS
     - [0] LOCK, [1] ERROR, [2] tracking, [3] LDO_EN, [4] CMP, [5] S45, [6] S135
     -
     - read
   * - 0xC
     - DETECT
     - [2:0] detector mode outside the calibration states
     - 0
     - read, write
   * - 0xD
     - HTRIM
     - [4:0] half-line trim
     - PRESET_HTRIM (16)
     - read, write, set by the half-line trim
   * - 0xE
     - DTRIM
     - [4:0] duty trim
     - PRESET_DTRIM (16)
     - read, write, set by the duty trim
   * - 0xF
     - OFFSET
     - [6:0] offset trim V0, the reference of the swap trim
     - PRESET_TRIM (64)
     - read, write, set by the offset trim

Unused bits read 0. With the offset trim skipped, the swap trim takes V0 from OFFSET, so a value written there before the regulator wait ends is used.

Presets
-------

Module parameters of habqdll_logic set the reset state:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Sets
   * - PRESET_CODE
     - 121
     - DAC code in reset, BYPASS_CODE reset value, start code of a preset acquire
   * - PRESET_BAND
     - 0
     - band in reset
   * - PRESET_REGULATOR
     - 0
     - LDO_EN in reset
   * - PRESET_TRIM, PRESET_HTRIM, PRESET_DTRIM
     - 64, 16, 16
     - trim registers in reset (PRESET_TRIM also sets OFFSET)
   * - PRESET_WINDOW
     - 64
     - WINDOW reset value
   * - PRESET_STATE
     - 0
     - state after reset: 0 regulator up (cold start) or 3 acquire
   * - PRESET_SKIP
     - 0
     - CONTROL[6:2] reset value

rtl/build.py compiles the logic with Icarus for d_cosim. build(outdir, preset_code, preset_band, preset_regulator, trim, htrim, dtrim, window, start) sets these parameters, and parameters() returns them without compiling. start is "cold" or "acquire". Without it a preset regulator (preset_regulator=1) starts in acquire and an unpowered one cold.

The transistor loop run (benches/loop.py) starts from a preset VREG, so it builds with preset_regulator=1 and the trims from its own calibration of the nominal deck, with a lock window of 16. The logic then leaves reset in acquire at the preset code and band with LDO_EN high, and PRESET_SKIP is 0b01111 (offset, swap, half-line and duty trims skipped). No trim moves during the run and the detector stays in normal mode. The sequence is acquire, harmonic check (10 updates, with the integrator running) and track, and LOCK rises when the 16-update window closes, which the harmonic check does not delay. In the Icarus harness a start 12 codes from the null gave LOCK after 25 to 27 updates (logic alone, no loop delay).

Timing diagrams
---------------

The diagrams are drawn from short closed-loop runs of the RTL. rtl/tb/trace_cases.py runs the top under cocotb and Verilator, as the logic bench does, with the loop model's plant at the committed tt fit (habqdll/params/tt.json) around it, and records the logic's outputs once an update. ``make timing-diagrams`` runs the six cases and redraws every PNG under doc/timing with scripts/timing_diagrams.py, which writes the case into each PNG's subtitle and into its metadata (Software, Source). The logic is the RTL and the loop is the model, so the settling of the filter and the code of the null are the model's at tt and not the transistors'. The figures quoted below come from the run of the RTL of commit 9b29eca, except those of the startup and error cases, which were drawn again with the regulator wait of 8192 updates around the tt fit of commit e69bf10.

The x axis counts CKDIV updates from the release of RST_N, one row a rising edge. The state row names each state where the name fits and otherwise shows its STATE code from the sequencer table. "CMP high in 8" is the share of high decisions in the last 8 updates. Red dashed lines mark register writes and changes of the input, drawn from the update on which they take effect.

.. figure:: timing/startup.png

   Cold start at 3.2 GHz (case startup). The regulator wait of 8192 updates is drawn squeezed. The offset trim takes 148 updates in modes 5 and 6, band search rejects band 0 and accepts band 1 after 52, and LOCK rises at update 8857, 517 updates after the offset trim, when the 64-update lock window closes, which the harmonic check does not delay.

.. figure:: timing/hold.png

   Hold in track (case hold). After hold is set the input moves to 3.279 GHz, which puts the null 6 codes above the held code 6. The code and LOCK stay put for 150 updates while every decision reads late. After hold is cleared the code walks to the new null, LOCK falls when it leaves 4 LSB of its anchor and rises again 64 updates later, all in track.

.. figure:: timing/bypass.png

   Bypass from lock (case bypass). LOCK falls on the update that enters bypass, and the DAC code and band follow BYPASS_CODE and BAND (code 100 in band 2, then code 26 in band 1). Clearing bypass starts acquire from code 26 in band 1, followed by the harmonic check and track, and LOCK rises 82 updates after the release.

.. figure:: timing/relock.png

   Input step from 3.2 to 3.35 GHz in lock (case relock). The integrator follows in track from code 6 to 17 without leaving the state. LOCK falls 34 updates after the step and rises again 70 updates later.

.. figure:: timing/handover.png

   Band hand-over (case handover). The input steps from 3.2 to 3.1 GHz, where band 1 holds no null in the plant. The code runs down to 0 in track, and after 16 updates that read outward there the next slower band (band 2) is loaded at code 121. Acquire, the harmonic check and track follow, and LOCK rises at code 38 of band 2.

.. figure:: timing/error.png

   Input 10% above band 0's reach at code 121, 5.68 GHz (case error). Band search reads late at the fast guard of band 0, which is above range, and ERROR rises 13 updates into band search. The sequencer stays in band search at band 0 and code 121, and LOCK stays low.

Verification
------------

tests/test_rtl.py runs the top in Icarus inside a harness whose behavioural detector reads every mode in trim codes, so that each search lands on a code known from the harness's own parameters. It covers the cold start with every search, the swap arithmetic in both signs, band search with accepted, above-range and below-range inputs, the acquire time-out, harmonic-lock escape and its errors, hold, bypass, loss of lock, hand-over, pinning and the transistor loop's preset. Verilator lint (-Wall) runs on the same sources through ``make rtl``. tests/test_timing_diagrams.py runs the start-up case of the timing diagrams and checks its states in order from reset to LOCK, the regulator wait and that LOCK is high only in track.

The loop model's logic (``Logic`` in habqdll/model.py), which the model's lock time runs, must take the same decisions as the RTL on the same edges. tests/test_rtl.py drives it with a Python copy of the harness's detector and compares state, band, DAC code, trims, detector mode and LOCK with the RTL on every edge, for the cold start, a rejected band, both signs of the swap arithmetic, harmonic-lock escape from a cold start and from a preset, every ERROR of band search, offset, swap and harmonic check, a harmonic lock found in track, a loss of lock, and the range ends: a hand-over to a faster and to a slower band, 32 outward decisions with no neighbour, and an acquire that times out across a gap between two bands. At a range end both count an update as outward from the code at which its decision was taken, a hand-over inside acquire keeps the update count and its load edge takes no decision, and the restart after a time-out loads the code and band at which acquire began.

The logic bench (benches/rtl.py) runs the top under Verilator with its loops closed around the plant of the loop model (habqdll/model.py). The plant is fixed: it is the committed tt fit, habqdll/params/tt.json. Sign-off runs each bench on its own, so the logic bench cannot read the fit that the model bench makes in the same run, and the logic's rules do not depend on the transistor corner. ``python3 benches/model.py --check habqdll/params/tt.json`` compares the committed fit with fresh DAC and reference runs. The bench prints the parameter file and this reason on stderr. HABQDLL_MODEL_PARAMS names another parameter file.

The bench's above-range input lies 10% above band 0's reach, the frequency at which band 0's delay at code 121 is a quarter period in the plant. The detector's timing offset (2.5 ps in the tt fit) alone moves the flip about 5% above the reach. The case first checks in a probe of the plant that band 0 reads late at code 121 at that input.

The reset bench (benches/reset.py) builds the cold start and the transistor loop's preset and drives each for 8000 CKDIV cycles with random CMP, S45, S135 and register writes, and with resets asserted and released at random points between clock edges (seed 4711). It samples every output bit twice a cycle from the first release on, and as each later reset is asserted, and prints the number of output bits that ever read X or Z (unknown_outputs) and the number of resets released (reset_cases).
