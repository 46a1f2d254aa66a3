Design notes
============

Each entry is a design failure met while building the IP, with its cause and the fix. The first cut's entries come first in each section, then those of revision 2 (calibration by the detector and a line scaled for matching). Figures come from transistor-level schematic runs in ngspice at the corner named, unless an entry says otherwise.

Changes to the plan
-------------------

Decoding in the logic
   The band, DAC and interpolator selects are decoded in the logic (BT1 to BT3 thermometer, SB0 to SB16 and FB0 to FB8 active low, PA, PAB, PB, PBB, W and WB). Decoders in transistors would have cost about 150 devices of the 600 that the loop deck may hold, and the band switches see VDD on their gates rather than VREG.

Divider clock on VDD
   The receiver has a second output stage on VDD (CKD) that clocks div16, so CKDIV runs while the regulator is still off and the logic can enable it at cold start. With the divider clocked from VREG the part could never leave reset. The level-up cell serves the sampler outputs and the output buffer.

Equal decisions per track step
   The logic's track step count resets to 8 equal decisions rather than 4. With 4, at 4 GHz a 1 LSB delay disturbance at 15.6 MHz is still followed with about 0.8 of its amplitude, above the 10 MHz tracking bandwidth. With 8 the code moves one step each way per half period, about half the disturbance. The -3 dB bandwidth is to be measured on the model and is on the pending list.

Interpolator phase selection
   The interpolator selects its two phases with tri-state inverters rather than transmission gates, so that every tap sees one constant gate pair whichever phase is selected. Each bus then passes a two-stage buffer, so the selectors take the complementary tap (PA0 takes P4, PB0 takes P5, and so on) and the interpolator follows the line's falling edges.

Interpolator slice
   A slice chooses A or B with two transmission gates into one inverter that drives the mixing node, 6 devices instead of the 8 of two tri-state inverters. With tri-state slices the loop deck held 622 transistors, over its limit of 600. The phase selectors stay tri-state.

Loop start
   The whole deck has no reliable DC operating point (the line, the tri-state interpolator and the dynamic divider float at DC), so the loop bench starts from uic. DAC and regulator are preset from operating points of their own, the line from complementary rails, and the logic and divider are held in reset for 6 ns while the deck settles. PRESET_REGULATOR keeps the regulator enabled through that reset, because VREG is preset.

Line scaled for matching
   Every line device is 32 times the first cut's fins, so that the non-junction spacings meet their budget from mismatch runs (Tap spacing, below). The fixed load was 768 fins rather than 640, and is 746 since the detector's input buffers grew (Detector and calibration, Swap trim along the supply path), and band 3 adds 1.5 band steps (480 fins) rather than 15% more delay, because two steps left band 3 at 1.39 times band 2 at ff, 105 C and no overlap (Band range, attempt 7).

Window reference inside the DAC
   The fixed window comes from a flavour-difference reference placed inside rdac.sp, since it serves only the DAC string and keeps the DAC's ports.

Crossed select 2 of the LO selector
   P4 keeps the high time of L, so select 2 of the LO selector takes P0 to LO and P4 to LOB. Duty mode then reads the line in both polarities through one LO buffer (Detector and calibration, Duty mode polarity).

Slew after 32 equal decisions
   The SLEW register resets to 32 rather than 16, because at 16 the ss loop ran a limit cycle of four codes (Closed loop, Code walk at ss).

Low-pass filter of three sections
   The detector's low-pass has three RC sections rather than two. The comparator samples the filter at one phase of the mixer's ripple at twice the input clock, an offset that neither the test mode nor the swap trim sees, and behind two sections it set about 0.23 ps of the static error at ff; the third section on the comparator's inputs takes it to under 0.01 ps (Detector and calibration, Swap trim along the supply path).

Transistor loop run stops at lock
   The loop run stops once LOCK rises, with the lock window register preset to 16, and runs at a 4 ps maximum step at tt and ss and 3 ps at ff (Closed loop, Loop run cost).

Run cost
--------

The loop deck holds 594 transistors and 122 resistors and capacitors, besides one wire estimate on every net. ASAP7's BSIM-CMG devices cost about 9 us of CPU each per Newton iteration in ngspice, and the deck takes about 3.7 iterations a time step, so run cost grows with the transistor count and the step. The tt loop run of the CI sign-off run of commit da27ead took 2578 s of CPU for 366 ns of simulated time (7.0 s per ns, 72 updates after a 6 ns start), plus 230 s for its open-loop probes. A 3 ps maximum step moved a 50 ps line delay by 0.07 ps against a 1 ps step (0.03 ps at 2 ps, 0.11 ps at 4 ps, open-loop probe of the first-cut deck at tt, band 1, code 64), so the loop runs at 3 ps. With tri-state interpolator slices the deck held 622 transistors, so the slices were reworked (Interpolator slice, above).

Receiver
--------

Duty error of the VREG stage
   Self-biased VREG inverters gave 0.6 to 1.5% duty error on CK, because self-bias settles where the output mean equals the input, so the inverter's own N/P imbalance moves the duty cycle. Both inputs are now biased from a shorted replica inverter. The remaining +0.6% on each half came from the tail-node bounce of the resistor-tail pair, which is common to both sides; 2-fin cross-coupled keepers on CK/CKB average the halves (duty error about 0.02%, skew about 0.1 ps at 3.2 GHz, tt).

VDD sensitivity
   A VDD step moved the pair's output common mode and the coupling capacitors passed it on as a timing shift (0.085 ps/mV at ss). The loads now hang from VDD through 250 ohm and 8 pF, and the bias resistors went from 60k to 30k, giving 0.032 ps/mV at ss. Making the first-stage keepers 2 fins raised the sensitivity to 0.26 ps/mV through the latch's hysteresis, so they stay at 1 fin.

Bias settling
   400k replica-bias resistors left 4.4 ns of settling and 1.5 ps of drift in the measured delay. They are 30k now.

Drift in the supply-step run
   The supply-step run measured each VDD step against the mean of the four CK delays before it, and its first step came 32 cycles (10 ns) after the operating point. The load supply filter was still settling from its operating-point value then, with a time constant of about 2.4 ns at ss, so the CK delay fell by about 0.001 ps a cycle before the step and kept falling inside the 5 ns window, which the figure counted as part of the step. The run now steps VDD up by 10 mV after 48 cycles (15 ns) and back 10 ns later, and reads each step as the largest departure within 5 ns from a straight line fitted to the 8 CK delays before it (``rx.step_changes``). The step back waits two windows because the first step's own slow tail also follows the filter, and a straight line laid on that tail 5 ns after the step overstated the second step (0.0204 against 0.0189 ps/mV with the 12 pF filter below). With the receiver unchanged, the row's figure at ss went from 0.0216 ps/mV (CI run of commit 0d9739b) to 0.0212 ps/mV (0.0207 for the step up, 0.0212 for the step down, 2 ps time step). The settled sensitivity is about the same: 3.2 GHz clock runs of the bench at VDD 0.665 and 0.675 V gave CK delays of 48.529 and 48.312 ps, 0.0217 ps/mV.

Path of the VDD sensitivity
   Copies of the step deck at ss put one part at a time on a constant supply at the nominal VDD (32-cycle start, step up only, so the start's drift leaves about 0.0015 ps/mV in each figure). With the line's trim gates on it the step still moved CK by 0.0197 ps/mV (0.0198 for the deck as built), and with the receiver's VDD output stage on it by 0.0218 ps/mV. With the receiver's whole VDD pin, or only its filter resistor, on the constant supply the step moved CK by under 0.004 ps/mV. The delay therefore follows the pair's load supply VDDP, and the settled change is the pair's own, which the coupling capacitors pass on to the VREG stage.

Attempt 1 on the VDD sensitivity: a slower load supply filter
   The filter capacitor went from 8 to 12 pF (14.4 pF at ss, a time constant of 4.3 ns against 2.9 ns, about half a period of the 100 MHz ripple). The operating point does not change, so the settled sensitivity stays near 0.022 ps/mV, but within the 5 ns window the step moves CK by 0.0179 ps/mV up and 0.0189 ps/mV down at ss (2 ps time step), and the row is met. Every clock figure of the rx bench stayed the same to its printed digit at ss (delay 48.53, 54.60 and 44.85 ps, duty error −0.054, +0.042 and −0.140%, skew 0.568, 0.314 and 0.697 ps at 3.2, 2.5 and 4 GHz). For a sine on VDD, a first-order filter of 4.3 ns passes 0.35 of the settled change at 100 MHz against 0.48 at 2.9 ns (a calculation, not a run).

   With the 10 ns gap the step run took 91.6 s of CPU at ss, against 66.7 s with a 5 ns gap, so its time step went from 2 to 3 ps. That moved the figure from 0.01885 to 0.01876 ps/mV at ss (0.5%, against 6% of margin) and the CPU to 70.8 s. The run's former timing (first step after 32 cycles, 5 ns gap, 2 ps) took 67.1 s on the same circuit and machine. With that timing the trend reading gave 0.0167 ps/mV up and 0.0205 ps/mV down, the first low because the straight trend overshoots the start's decaying drift and the second high because it overshoots the first step's tail.

   .. list-table:: rx bench with the 12 pF filter and a 3 ps step run (``signoff sim signoff/habqdll.toml rx`` on commit 9b29eca with this change)
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - VDD step, up / down (ps/mV)
        - −0.0144 / −0.0150
        - −0.0179 / −0.0188
        - −0.0110 / −0.0111
      * - rx_vdd_sensitivity_ps_per_mv (row at ss, 0.02)
        - 0.0150
        - 0.0188
        - 0.0111
      * - CK delay at 3.2 GHz (ps)
        - 41.58
        - 48.53
        - 34.42
      * - CK duty error at 3.2 GHz (%)
        - −0.058
        - −0.054
        - −0.063
      * - CK to CKB skew at 3.2 GHz (ps)
        - 0.65
        - 0.57
        - 0.63
      * - step run CPU (s)
        - 63.0
        - 70.8
        - 94.2
      * - bench CPU (s)
        - 181.0
        - 187.8
        - stops at 2.5 GHz

   At ff the time step of the step run stays 2 ps, because at 3 ps it stopped with "timestep too small" at CKIN_P 0.47 ns after the first step. The ff bench run stops at the operating point of its 2.5 GHz clock run (VREG 0.42 V, "timestep too small" at RSTB in the transient's operating point), with the receiver of commit 9b29eca as well, and CI runs the rx bench only at ss. Its ff column therefore takes the 3.2 GHz clock figures from that bench run and the step figures from the step run alone (``HABQDLL_CORNER=ff`` with ``rx.run_sensitivity``). The 4 GHz clock run at ff gives a delay of 30.85 ps, a duty error of −0.014% and 0.44 ps of skew.

   The model's tt fit (habqdll/params/tt.json) keeps the receiver sensitivity measured with the 8 pF filter, −0.0232 ps/mV. The fit's own runs (``rx.supply_sensitivity`` at tt, VREG 0.4458 V) now give −0.0187 ps/mV. The model reads it only into the output error of its records, which no row reads, so the fit is left as it is until its next regeneration.

Divider and level-up
--------------------

Operating point of the divider
   The TSPC feedback has no stable operating point while CKD sits at mid-supply, and at -40 C (tt and ff models) its stacked nodes are held only by leakage. Benches start the divider in reset and add 10 GOhm node shunts (rshunt=1e10, at most about 70 pA).

Reset edge
   RSTB driven straight from an ideal source gave "timestep too small" at ss and 2.5 GHz. Benches drive RSTB through a resistor.

Output buffer duty error
   The level-up's PMOS pull-up is slow against its pull-down, which leaves 3 to 8.5% duty error at CKOUT. It is an open item of the output buffer.

Output buffer bench
   benches/obuf.py drives the output buffer from a copy of the interpolator's output inverter (2 fins lvt on VREG), whose input comes through 50 ohm from a 25 ps trapezoid at 3.2 GHz, and loads CKOUT with the 20 fF of a lane's clock input. It runs at VREG 0.40 V and at VREG equal to VDD, and the project row ckout_duty takes the larger duty error of the two against 1%. The figures below are from ``signoff sim signoff/habqdll.toml obuf`` at each corner on commit 9b29eca with the bench's row added. The stand-in inverter's own duty error at IN is −0.09 to −0.51%, of the other sign, so the buffer's own part is slightly larger than the row's figure.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - duty error at VREG 0.40 V (%)
        - 6.68
        - 8.13
        - 5.41
      * - duty error at VREG = VDD (%)
        - 5.09
        - 6.46
        - 4.04
      * - delay IN to CKOUT at VREG 0.40 V (ps)
        - 50.0
        - 65.0
        - 39.5
      * - bench CPU (s)
        - 2.1
        - 2.5
        - 2.5

   The high time is long at every point. The level-up's node X falls through a 4-fin slvt pull-down but rises only through a 1-fin rvt cross-coupled pull-up, so the falling edge of its output, and of CKOUT, comes late. The row is pending until the output stage is redesigned (a buffer on VREG, or a level-up sized for equal edges).

Regulator and reference DAC
---------------------------

Pass device in triode at the top code
   With 320 fins the pass device sat in triode at ss and VREG ended 58 mV below VREF at code 127. It is 2000 fins of slvt now, saturated with at least 140 mV across it at ss.

Ripple through the bias
   The OTA tail current came from VDD through a resistor, so 100 MHz ripple moved the tail and the mirror followed VDD only 0.74x, leaving 2 to 3 mV on VREG. A 100k / 1 pF filter on the tail gate brings the tracking to 0.99x.

Phase margin
   The first regulator had 25 to 47 degrees of margin. 3 ohm in series with 180 pF (a zero near 300 MHz) plus 20 pF direct give 74 to 96 degrees over loads from 175 ohm to 20 kOhm.

Reference ripple
   Switch gates driven from VDD and the switch bulks coupled ripple into the high-impedance string (2.5 to 3 mV at low codes). 300 fF on every coarse tap and half the string impedance give 0.2 to 0.3 mV. Capacitors on the fine nodes were tried and removed, because they left 16 to 20 ns tails after segment boundaries.

Light load
   The running line and receiver draw only about 0.15 mA from VREG, far below the 1 to 3 mA first assumed. The pass gate then sat near VDD, the OTA ran out of gain and VREG drifted 20 mV above VREF. A 100-fin current sink from the tail bias keeps the regulator loaded, and the 500-fin mirror matches the pass device's current density near 0.5 mA. The regulator and DAC now draw about 0.6 mW at tt.

DAC linearity
   Coarse-switch resistance and fine-string loading gave 0.31 LSB of DNL at segment boundaries. 16-fin coarse switches give 0.22 LSB.

Operating point of DAC and regulator together
   At ss Newton fails for the two blocks together and the gmin stepping that follows can stop on singular steps. At ss -40 C source stepping failed and ngspice's transient fallback returned a wrong VREF with no error. Benches solve each block alone and start the joint solution from the result, and the run check fails any run in which source stepping fails.

Delay line
----------

Floating band-load node
   With its switch open, a band-load node floated and drove the operating point into divergence. A 200k bleed resistor holds it at VSS, which also keeps the load inverter off mid-rail.

Operating point of a deck with the line
   Plain Newton fails, and at ff 105 C gmin and source stepping fail too. Holding the taps with .ic back-drove VREG through the pull-ups. The band bench and the loop bench therefore start from uic, with DAC and regulator preset from their own operating points and the line from complementary rails. From all nodes at 0 V both rails of every stage rise together and band 3 takes tens of cycles to recover.

Preset without a line load
   Pass-device leakage lifted VREG about 50 mV above VREF when the operating point had no line current. A resistor per band stands in for the running line during the preset.

Line at ss, -40 C
   An rvt line stopped at VREG 0.397 V. lvt drivers and sram band switches fixed bands 0 and 1 only. See the band attempts below.

Band range
----------

The band rows are not met yet. The table lists each attempt on the stage, with the band bench's margins (ps) at the points that decided it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stage
     - Result
   * - 1
     - rvt drivers, 4-fin fixed load, lvt band switches
     - tt: fast 33.0, slow 27.3, overlap 66.4%. ff -40 C: slow 5.8. ff 105 C: slow -14.3. ss -40 C: line stops from band 1, code 0
   * - 2
     - lvt drivers, 12- or 20-fin fixed load, 6-fin loads, lvt switches
     - ff 105 C band 3 at code 6: 76.8 and 94.0 ps against 100 ps; ss -40 C band 3 stops in both
   * - 3
     - lvt, 20-fin fixed load, 6-fin loads, sram switches
     - tt: slow 1.4, overlap 80%. ff 105 C band 3 at code 6: 81.2 ps. ss -40 C borderline
   * - 4
     - lvt, 20-fin fixed load, 10-fin loads, sram switches (current)
     - tt 25 C: fast 19.9, slow 17.2, overlap 72.6%. ff -40 C: slow -8.9. ff 105 C: slow -4.7. ss -40 C: fast 12.7, band 3 at codes 0 and 6 does not settle (delay moves 25.4 and 12.1 ps over 4 cycles at VREG 0.397 and 0.403 V). ss 105 C: fast 6.4, band 3 at codes 0 and 6 moves 10.7 and 4.4 ps

The range is bounded from both sides by the window following VDD. At ff the window bottom is 0.437 to 0.440 V, too high for band 3 to reach 100 ps, and at ss it is 0.395 V, where the slowest band no longer settles. A window bottom near 0.42 V at every corner, independent of VDD, recovers the 9.4 missing codes at ff with the 8-code design margin (0.43 ps/mV at ff, 105 C). That needs a reference that does not follow VDD and is the next attempt.

A point of the band bench works when every tap (L, LB, P0 to P7) swings from under 10% to over
90% of VREG over the last five cycles and the L to P2 delay moves by less than 0.5 ps over four
cycles. Every band runs at codes 0, 6, 121 and 127 at 2.5 GHz, which gives the slow margin and the
overlap. At 4 GHz the bands run in the order of band search, which stops at the first band whose
code 6 is longer than 62.5 ps, and band 0 at code 121 gives the fast margin. Slower bands are never
reached with a 4 GHz input, and near the window bottom they cannot swing fully there (attempt 5).
The bench prints unworking_points, whose limit is 0.

Attempt 5
   First cut's line (trims at code 16), fixed window from the reference, 445 to 531 mV at ff,
   -40 C and 447 to 533 mV at ss, 105 C (band bench, every band and code at both frequencies,
   schematic). ff, -40 C: slow margin -10.9 ps (band 3 at code 6 is 89.1 ps at 2.5 GHz),
   fast 25.1 ps, overlap 56.2%, 318 s of CPU. ss, 105 C: slow 14.5 ps, fast 4.9 ps, overlap
   55.8%, 290 s, and four points without full swing at 4 GHz (bands 2 and 3 at codes 0 and 6, P0
   and P3 to P7). Cause: band 3 of the first cut is too light for a window bottom that ss, 105 C
   allows, and the slow bands near the bottom run past the 4 GHz half period. Fix: the 4 GHz run
   follows band search, the window bottom moves to about 432 mV and band 3 is made heavier.

Window bottom
   With band 3's loads doubled (20 fins, private copy of the stage) and the window at 417 to
   525 mV, band 3 at ss, 105 C loses full swing at codes 0 and 6 at 2.5 GHz (P0 and P4), while
   ff, -40 C reaches 121.7 ps at code 6. At 432 to 522 mV every band 3 point works at ss, 105 C
   and ss, -40 C, and ff, -40 C reaches 108.3 ps at code 6 (overlap of bands 2 and 3, 55%). The
   window bottom must stay between about 420 mV (ss, 105 C) and about 445 mV (ff, -40 C, with
   the doubled band 3).

Attempt 6
   Window about 432 to 522 mV (Rbot 193.4 kOhm, divider 150.1 and 249.9 kOhm), first cut's line
   with band 3's loads doubled to 20 fins in a private copy of the stage (band 3 to band 2 delay
   ratio at the window bottom 1.30 against 1.17, ff, -40 C), first cut's regulator. Band bench,
   schematic, 2.5 GHz for every band and code and 4 GHz in band-search order:

   .. list-table::
      :header-rows: 1

      * - Point
        - Window (mV)
        - Fast margin (ps)
        - Slow margin (ps)
        - Overlap (%)
        - Points not working
        - CPU (s)
      * - tt, -40 C
        - 432.1 to 520.5
        - 17.14
        - 19.91
        - 64.4
        - 0
        - 220.0
      * - tt, 105 C
        - 436.7 to 525.7
        - 13.24
        - 17.30
        - 42.4
        - 0
        - 225.8
      * - ss, -40 C
        - 431.9 to 520.3
        - 8.35
        - 28.88
        - 74.4
        - 0
        - 215.5
      * - ss, 105 C
        - 433.8 to 522.2
        - 3.17
        - 31.42
        - 57.4
        - 0
        - 185.0
      * - ff, -40 C
        - 432.1 to 520.5
        - 23.77
        - 8.31
        - 55.4
        - 0
        - 235.2
      * - ff, 105 C
        - 438.5 to 527.8
        - 20.53
        - 4.71
        - 29.2
        - 0
        - 261.5

   Every row is met at all six points with this stage, and the bench takes 401 to 497 s of CPU a
   corner (both temperatures). The slow margin is least at ff, 105 C (12 codes) and the fast
   margin at ss, 105 C (28 codes). With the committed stage (band 3 at 10 fins) the slow edge
   misses at ff, -40 C (attempt 5). The band-3 change belongs to the stage and is to be carried
   into the scaled line.

Start of the reference
   From EN rising (DAC alone, code 0, 50 ps enable edge), VREF is within 1% of its final value
   after 5.0 us at ff, -40 C and 11.8 us at ss, 105 C, where the filter's time constant is 2.3 us.
   With the present filter (11 kOhm and 150 pF), at code 121 with the regulator as its load at ss,
   105 C and EN driven through 100 Ohm with a 20 ps edge, VREF is within 1% after 13.9 us and within
   1 LSB (0.88 mV) after 19.9 us (transistors, a 45 us run outside CI), and the loop model's
   first-order start with the ss fit's 3.58 us takes 16.5 and 23.1 us. The regulator-up wait is
   8192 CKDIV cycles, 32.8 us at 4 GHz. The earlier 2048 cycles (8.2 us) left VREF about 38 LSB low
   there, and band search then raised ERROR (Repairs of the second cut, Band search at the top of
   the input range). A slower enable ramp (20 ns through 1 kOhm) stops every ss run with "timestep
   too small" on EN, with the first cut's DAC as well, so the check uses a 50 ps edge.

Attempt 7
   Scaled line as committed (drivers 128 fins, band steps 320 fins, band 3 two steps of 640
   fins), window reference at 432 to 522 mV, first cut's regulator, line load of the presets
   set to the scaled line. ss, 105 C: window 423.0 to 506.7 mV, fast 0.94 ps, slow 42.06 ps,
   overlap 5.99%, all points working, 206.6 s. ff, 105 C: window 429.0 to 516.4 mV, fast
   19.10 ps, slow 12.60 ps, overlap -5.11%, 259.4 s. ff, -40 C: fast 22.91 ps, slow 12.74 ps,
   overlap 37.8%, 284.8 s. ss, -40 C: the preset operating point failed (gmin stepping failed,
   "DC solution failed"). Cause: band 3's delay is 1.39 times band 2's at code 6 at ff, 105 C
   (112.6 against 81.1 ps), where the first cut had 1.17 and the band plan about 1.3, so band 3
   at code 121 is already slower than band 2 at code 6. At ss, 105 C the regulator's drop under
   band 3's current narrows band 3 further. The preset failed because the scaled line's load
   (about 85 ohm at 2.5 GHz) pulls the pass gate far from a plain start. Fix: band 3's load at
   1.5 steps (480 fins, 96-fin switch, 4.17 kOhm bleed, private copy of the stage), a node guess
   for the presets, and the window top raised to about 530 mV, which the regulator's drop under
   load brings back near 515 mV at ss. With band 3 at 480 fins and the window of attempt 7,
   ss, 105 C gave overlap 26.3%, fast 1.09 ps, slow 37.93 ps, and ff, 105 C overlap 16.3%, fast
   19.19 ps, slow 8.28 ps, every point working.

Attempt 8
   Scaled line with band 3 at 480 fins (private copy of the stage), window reference raised at the
   top (VREF about 428 to 530 mV; Rbot 176.2 kOhm, divider 147.9 and 252.1 kOhm), presets with the
   node guess. ff, -40 C: window 424.7 to 519.7 mV at VREG, fast 23.66 ps, slow 9.25 ps, overlap
   55.3%, 222.6 s. ff, 105 C: 425.0 to 520.0 mV, fast 19.45 ps, slow 10.03 ps, overlap 24.2%,
   242.9 s. ss, 105 C: 419.1 to 510.1 mV, fast 1.62 ps, slow 40.43 ps, overlap 32.7%, 175.6 s.
   ss, -40 C: fast 8.19 ps, slow 29.57 ps, overlap 77.6%, 280.2 s, but eight points do not work
   at 4 GHz: band 0 at code 0 loses edges and at code 6 moves by 0.66 ps, and band search then
   goes on to bands 1 to 3, whose codes 0 and 6 lose swing or edges too. tt, -40 C: the preset
   operating point failed at band 3, code 6. Cause: the top was raised by moving the divider,
   which also took the bottom down by about 4 mV, and the regulator's drop under the scaled
   line takes 4 to 10 mV more, so band 0 at ss, -40 C ran at 426 mV, where its edges at 4 GHz no
   longer fit the half period. The preset failure is a gmin-stepping failure at one point. Fix:
   the bottom is raised to about 436 mV at VREF and the top to about 533 mV, and the presets carry
   10 GOhm on every node (rshunt), which clears the failing point and moves VREG by 0.2 mV.

Attempt 9
   As attempt 8 with the window at about 436 to 533 mV at VREF (Rbot 179.8 kOhm, divider 146.1 and
   253.9 kOhm) and the rshunt presets. Met at five points: tt, -40 C (fast 18.10, slow 14.49 ps,
   overlap 62.3%), tt, 105 C (12.96, 19.76, 27.1%), ss, 105 C (2.50, 35.67, 27.3%), ff, -40 C
   (24.35, 3.89, 52.9%), ff, 105 C (20.21, 6.63, 21.0%), 215 to 246 s each. At ss, -40 C eight
   points do not work at 4 GHz. VREG dips and recovers over the first 2.5 ns of each 4 GHz point
   (429.5, 442.1, 433.4, then 436.5 mV a cycle later), so the last five of ten cycles still move:
   band 0 at code 6 moves 0.95 ps over four cycles after ten cycles, 0.21 ps after twelve and
   0.01 ps after fourteen. Band search then passes on to bands 2 and 3, which cannot run at 4 GHz
   there. Fix: fourteen cycles at 4 GHz.

Attempt 10
   As attempt 9 with fourteen cycles at 4 GHz: every row is met at all six points (band bench,
   schematic, scaled line with band 3 at 480 fins in a private copy of the stage, first cut's
   regulator).

   .. list-table::
      :header-rows: 1

      * - Point
        - Window at VREG (mV)
        - Fast margin (ps)
        - Slow margin (ps)
        - Overlap (%)
        - Points not working
        - CPU (s)
      * - tt, -40 C
        - 431.5 to 525.8
        - 18.11
        - 14.49
        - 62.3
        - 0
        - 195.6
      * - tt, 105 C
        - 429.5 to 522.7
        - 12.98
        - 19.76
        - 27.1
        - 0
        - 200.7
      * - ss, -40 C
        - 431.1 to 524.0
        - 9.40
        - 22.79
        - 76.6
        - 0
        - 200.2
      * - ss, 105 C
        - 425.9 to 515.7
        - 2.59
        - 35.67
        - 27.3
        - 0
        - 224.7
      * - ff, -40 C
        - 431.8 to 526.5
        - 24.35
        - 3.89
        - 52.9
        - 0
        - 299.7
      * - ff, 105 C
        - 432.1 to 526.6
        - 20.20
        - 6.63
        - 21.0
        - 0
        - 238.4

   The bench takes 396 s of CPU at tt, 425 s at ss and 538 s at ff, both temperatures together.
   The least margins are the slow edge at ff, -40 C (3.89 ps, 7.3 codes) and the fast edge at
   ss, 105 C (2.59 ps, 28 codes). The window's mismatch (about 5.7 mV sigma at code 0, mostly the
   regulator's offset) is larger than the slow margin at ff, -40 C in codes, so the window is
   placed for nominal parts only until the regulator's offset is cut.

Attempt 11
   The line in the tree has a 768-fin fixed load, which attempt 10 did not have. With it the fast edge at ss, 105 C missed by 1.10 ps (band 0 at code 121 at 4 GHz, window of attempt 10, band bench, schematic), while every other point met every row. Cause: the heavier fixed load slows band 0 at the top codes, and at ss the regulator's drop under the line takes about 23 mV from the top of the window. Fix: the string now spans 0.76 to 0.96 of W (3.26 kOhm coarse and 21 kOhm fine resistors, 203 kOhm below, 11 kOhm and 150 pF of filter, 1.6 us nominal), which raises the top by 15 mV and keeps the bottom (VREF 440.1 to 552.2 mV at tt, DNL 0.20 LSB, window mismatch figure 16.8 mV, rdac bench). Band 3 at code 127 at ss, 105 C then moved 0.54 ps over four cycles, because the higher top code draws more current and the regulator takes longer to recover from the preset, so runs at 2.5 GHz last 12 cycles instead of 10. Every row is then met at all six points (band bench, schematic):

   .. list-table::
      :header-rows: 1

      * - Point
        - Fast margin (ps)
        - Slow margin (ps)
        - Overlap (%)
        - Points not working
      * - tt, -40 C
        - 17.48
        - 15.74
        - 70.1
        - 0
      * - tt, 105 C
        - 11.54
        - 20.39
        - 39.1
        - 0
      * - ss, -40 C
        - 8.69
        - 25.19
        - 80.8
        - 0
      * - ss, 105 C
        - 0.83
        - 36.65
        - 35.0
        - 0
      * - ff, -40 C
        - 23.74
        - 4.63
        - 63.5
        - 0
      * - ff, 105 C
        - 18.95
        - 7.18
        - 37.4
        - 0

   The ss, 105 C and ff, -40 C points ran with 12 cycles at 2.5 GHz, the other four with 10, which moves no settled point by more than the 0.5 ps settling limit. The higher top costs regulator ripple at the top code (Regulator, Ripple on the scaled line), which was already over its limit on the scaled line.

Window reference
----------------

The DAC window no longer follows VDD. A reference inside rdac.sp balances an sram and an slvt NMOS at
equal current in a two-stage amplifier, so that the feedback divider holds the two flavours'
gate-source difference (about 206 mV, set by their work functions) across its upper resistor. Its
output W is that difference times the resistor ratio, about 565 mV, and the DAC string hangs from W
through the reference filter (11 kOhm, 150 pF, 1.6 us nominal and 1.0 us at ff, where R and C are
both 20% low). The string gives VREF from 440.1 to 552.2 mV at tt (0.88 mV a code, worst DNL
0.20 LSB, rdac bench, schematic), and the regulator's drop under the line brings VREG to about
427 to 542 mV over the six points (band bench, Band range, attempt 11).

Operating point of the reference alone (schematic, DAC at codes 0 and 127, no mismatch):

.. list-table::
   :header-rows: 1

   * - Point
     - W (mV)
     - VREF, code 0 (mV)
     - VREF, code 127 (mV)
     - VDD ±5% moves code 0 by (mV)
     - Supply current (uA)
   * - tt, -40 C
     - 568.0
     - 445.7
     - 532.4
     - 1.1
     - 156
   * - tt, 105 C
     - 575.0
     - 451.3
     - 538.9
     - 4.8
     - 169
   * - ss, -40 C
     - 567.8
     - 445.6
     - 532.2
     - 1.0
     - 113
   * - ss, 105 C
     - 571.5
     - 448.6
     - 535.6
     - 5.8
     - 123
   * - ff, -40 C
     - 568.0
     - 445.7
     - 532.4
     - 1.2
     - 218
   * - ff, 105 C
     - 577.0
     - 452.8
     - 540.8
     - 4.3
     - 235

These figures were taken with the first divider (window near 446 to 533 mV); the divider now in
rdac.sp scales every level by the same ratio. The spread over the six points is 7 mV at code 0,
against 42 mV for the first cut's window, which followed VDD.

Flavour difference at low current
   Below about 100 nA a fin the sram to slvt difference falls at 105 C (189 mV at 10 nA a fin
   against 206 mV at 100 nA, tt, diode-connected 10-fin devices), because the two flavours leave
   weak inversion differently. A first reference with 1024-fin pairs at 20 nA a fin put code 0 at
   389 mV at tt, 105 C against 452 mV at -40 C. The tail was sized for 100 nA a fin (200 uA); the tt operating point of the DAC gives about 140 uA (70 nA a fin), because the bias current is about 18 uA rather than 25 uA.

Mismatch of the reference
   The amplifier's offset reaches the window multiplied by the window level over the flavour
   difference (about 2.1 at code 0). Sensitivities from single-device offsets (tt): 2.1 mV/mV for
   each pair device and 1.9 to 2.0 mV/mV for each PMOS mirror device, because the mirror runs in
   weak inversion like the pair. Twelve seeds (15 mV × sqrt(2/nfin) on every device, seeds 1001 to
   1012, tt, DC) gave a sigma at code 0 of 4.8 mV with 256-fin pair and 64-fin mirror, 3.6 mV with
   256 and 256, 1.9 to 2.2 mV with 1024 and 1024. The pair and the mirror are 1024 fins each.

Regulator offset
   VREG carries the regulator's offset as well. Single-device sensitivities at tt gave 5.4 mV of
   offset sigma for the first cut's regulator (3.5 mV from each 36-fin input device, 1.6 mV from
   each 500-fin mirror device), which puts the window's mismatch figure at 16.7 mV at tt and
   18.7 mV at ss (rdac bench, seeds 1 to 12, 175 ohm on VREG, window divider of attempt 6). A 576-fin input pair with a 1000-fin mirror gave 1.54 mV at tt
   and 1.61 mV at ss, but its gate capacitance couples the pass gate's movement into VREF, which
   sits on the high-impedance fine string. At the uic start of the band bench that kick reached
   700 mV on VREF and took VREG 40 mV above its preset, and VREG was still falling by 2.7 mV a
   cycle after ten cycles (ff, -40 C, band 3, code 0, delay spread 5.8 ps over four cycles). With
   36, 96 and 144 fins the spread was 0.20, 0.37 and 0.51 ps at that point, but in the whole band
   bench the 96-fin pair left every code-6 point unsettled at ff, -40 C and ss, 105 C (0.6 to
   2.1 ps over four cycles). Code 6 takes VREF from the middle of the fine string, its
   highest-impedance tap, and the kick spreads into the 300 fF coarse taps, which recover along
   the string in tens of ns. The regulator keeps the first cut's 36-fin pair and 500-fin mirror
   (5.4 mV of offset sigma) until the DAC output is buffered or isolated from the pair.

Window mismatch figure
   The rdac bench draws 15 mV × sqrt(2/nfin) on every device of DAC and regulator (seeds 1 to 12,
   HABQDLL_SEEDS for more, make rdac30 for 30), and prints window_mismatch_mv, the larger of the
   worst shift and the absolute mean + 3 sigma of VREG at codes 0 and 127 with the regulator held at each
   nominal end. With the divider of attempt 10 it is 16.7 mV at tt and 18.9 mV at ss (16.8 mV at tt with the divider of attempt 11) (12 seeds, 29 and
   31 s of CPU for the whole bench), nearly all of it the regulator's offset.

Regulator on the scaled line
----------------------------

Load of the scaled line
   The receiver and the scaled line with their loads draw 2.81, 3.89, 4.98 and 7.29 mA in bands 0
   to 3 from an ideal 0.48 V at 3.2 GHz (tt, schematic), against about 0.09 mA for the first cut.
   The current is that of switched capacitance, so the band bench stands in for the line during
   its presets with 171, 123, 96 and 66 ohm scaled by 3.2 GHz over the input frequency, and the
   regulator benches start from 171 ohm. The most the regulator must give in the band bench is
   band 3 at code 127 at 2.5 GHz, about 6.2 mA, and in operation band 1 at code 127 at 4 GHz,
   about 5.3 mA.

Load regulation
   The OTA's gain is about 7 at ss, 105 C, because the short devices' drain-induced barrier
   lowering sets each one's intrinsic gain near 15. VREG then sits below VREF by an amount that
   grows with the line current (regulator alone, VREF 0.52 V, resistive load, DC):

   .. list-table::
      :header-rows: 1

      * - Point
        - 1 mA
        - 3 mA
        - 5 mA
        - 7 mA
      * - ss, 105 C
        - -8.4 mV
        - -14.5 mV
        - -20.0 mV
        - -26.6 mV
      * - tt, 25 C
        - -3.9 mV
        - -7.5 mV
        - -10.2 mV
        - -12.8 mV
      * - ff, -40 C
        - -2.8 mV
        - -5.4 mV
        - -7.3 mV
        - -8.9 mV

   In the band bench on the scaled line at ss, 105 C, band 3 at code 127 sits at 483 mV against
   522 mV of VREF, and band 0 at 510 mV. The drop is band dependent, so it narrows the overlap of
   the heavy bands. A gain that holds VREG within a few mV at 7 mA needs longer (stacked)
   devices in the OTA, which is left open.

Settling at ss
   With the first cut's line as load, the regulator settled a one-code step in 19.0 to 21.2 ns
   at ss (ldo_step, ss, 105 C, codes 63 to 64 to 63 and 126 to 127, new window), against 15 ns,
   and a 576-fin input pair brought that to 5.6 to 10.1 ns (overshoot 16%, headroom 145 mV at
   code 127) before the kickback above ruled that pair out. With the scaled line as load (band 0
   at 3.2 GHz, about 2.8 mA) and the first cut's regulator, code 63 to 64 settles in 9.4 ns and
   64 to 63 in 18.1 ns with 23% overshoot. The compensation (180 pF with 3 ohm, and 20 pF) was set
   for loads up to 3 mA at 0.52 V, and the heavier bands draw up to 6 mA, so the regulator's
   phase margin and settling are open.

Ripple on the scaled line
   The psrr bench with the scaled line as load (band 0 at 3.2 GHz, about 2.8 mA, 30 mV at 100 MHz
   on VDD) gives 1.13, 0.62 and 0.54 mV at codes 127, 64 and 0 at tt and 3.10, 1.19 and 0.76 mV
   at ss, against 0.46, 0.37 and 0.42 mV (tt) and 0.38, 0.29 and 0.29 mV (ss) with the first
   cut's line, which drew about 0.1 mA. The pass device's output conductance grows with its
   current (about 4 mS at 2.8 mA, set by drain-induced barrier lowering, whatever the fin count),
   and 30 mV on VDD then puts about 0.13 mA of ripple into the 8 ohm of the 200 pF at 100 MHz,
   about 1 mV, before the loss of headroom at the top code. Doubling the series-damped capacitor
   (360 pF with 3 ohm, private copy) gave 2.48 and 1.01 mV at codes 127 and 64 at ss and left the
   settling at 18.1 ns (overshoot 18.7%), so capacitance alone does not restore the rows. They
   need less current through the pass device at the top code (a line drawn for a lower gm/I) or
   a pass device that keeps its output conductance low at 3 to 6 mA.

Start of the step bench
   The input pair's gate capacitance couples the pass gate's start transient into VREF, which sits
   on the high-impedance fine string. With the line started from 0 V the first 15 ns of the run
   carry a 100 mV kick on VREF, and the first step's figures read the recovery. The first step is
   now placed at 24 ns.

Presets of the reference
   With uic every node without an initial value starts at 0 V. The reference's bias nodes (BTOP,
   RB, RT) were missing from the DAC's preset list, so the tail started off and VREF drifted by
   several mV through the first 40 ns of every step run. They are preset now.

Regulator redesign for the scaled line
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A probe deck of the regulator alone (VREF from a source at 0.552 V, a resistor drawing 2.8 mA, AC
from VDD) located the first cut's ripple at ss. The 2000-fin pass device ran at a source-gate
voltage of 218 mV with 111 mV across it, near triode, and passed about 27 mS of output
conductance, 2.73 mV for 30 mV on VDD, while the OTA's gain of about 7 gave little loop gain at
100 MHz. In the psrr bench the line adds two parts that the probe lacks: the receiver's current
moves with VDD, and the input pair's gate-drain capacitance couples the pass gate, which follows
VDD, into VREF on the fine string (0.45 mV of VREF ripple at code 127 at ss). Three attempts
followed, and none is adopted, so the regulator is still the first cut's. Every figure is from
transistor schematics, and the bench figures come from this tree's psrr, ldo_step and rdac benches
run outside signoff and from ``signoff sim signoff/habqdll.toml band``.

.. list-table:: Regulator attempts against the first cut
   :header-rows: 1

   * - Figure
     - First cut
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - Ripple at codes 127, 64, 0, ss (mV pk-pk)
     - 4.463, 1.375, 0.774
     - 1.573, 0.877, 0.806
     - 0.704, 0.406, 0.355
     - 1.374, 0.651, 0.607
   * - Ripple at codes 127, 64, 0, tt (mV pk-pk)
     - 1.581, 0.671, 0.544
     - not run
     - not run
     - 0.763, 0.437, 0.449
   * - VREF ripple at code 127, ss (mV pk-pk)
     - 0.452
     - 0.442
     - 0.052
     - 0.583
   * - ldo_settle_ns and overshoot at ss
     - 18.93 ns, 13.9%
     - not run
     - 24.6 ns at 63 to 64 (stopped after the mid-range steps)
     - 18.90 ns, 10.4%
   * - window_mismatch_mv at tt and ss (12 seeds)
     - 16.84, 19.68
     - not run
     - 12.25 at tt
     - 14.37, 15.94

The first cut's psrr figures are the clean-clone CI run of commit 0d9739b, its ldo_step figures
come from ``HABQDLL_CORNER=ss python3 benches/ldo_step.py`` and its window figures from
``python3 benches/rdac.py`` at tt and ss, both with the first cut's regulator.

Attempt 1: a pass device in weak inversion
   A 6000-fin pass device and three times the tail current (126 fins, 750 uA) cut the ripple at
   code 127 at ss to 1.57 mV. In the probe, 8000 fins gave more ripple than 4000 with the first
   cut's tail current and about the same as 6000 with four times that current, because the larger
   gate loads the OTA. The figure at code 127 stayed over 1 mV, because VREF still carried
   0.44 mV. Not adopted.

Attempt 2: an RC filter ahead of the pair
   1.25 kOhm and 1.2 pF between VREF and the pair's gate absorb the pair's charge, and VREF
   ripple fell to 0.05 mV. With a 144-fin pair, an 8000-fin pass device, 360 pF in the damped
   decoupling branch and a 30-fin sink, the ripple was 0.70, 0.41 and 0.36 mV at ss. The
   capacitor hangs on the fine string, whose source resistance reaches about 43 kOhm, so VREF
   itself moved by only 0.15 mV of a 1.08 mV step within the 29 ns window, and the step 63 to 64
   settled in 24.6 ns. Not adopted. Two variants were dropped on the way. VDD fed through 0.3 pF
   onto the sink's gate lowered the probe's ripple but raised the bench's (1.45 against
   1.15 mV at code 127, ss), and the 100-fin sink gave 0.99 against 0.90 mV for 30 fins, because
   the sink's current adds to the pass device's.

Attempt 3: a cascoded OTA
   The pair drives the mirror and the pass gate through 144-fin cascodes whose gate is VDD
   through 100 kOhm and 1 pF, so the pair's drains stay quiet and VREF sees less of the pass
   gate. The pass device is 8000 fins, the tail 126 fins and the sink 30 fins, and the
   decoupling is the first cut's. Ripple at ss is 1.37, 0.65 and 0.61 mV at codes 127, 64 and 0
   (tt 0.76, 0.44 and 0.45 mV), so the mid and bottom rows are met at both corners and the
   top row at tt. At code 127 at ss VREF still carries 0.58 mV. With 360 pF in the damped branch
   (as in attempt 2) the pair of 72 fins gave 0.36 mV of VREF ripple and 1.16 mV of VREG ripple,
   36 fins 0.25 and 1.31 mV, and 144 fins 0.57 and 1.21 mV. The 360 pF branch was dropped, because
   VREG then falls only as fast as the line discharges it: in band search at ss (ldo_step) the
   step from code 121 to 6 took 14.62 ns against 11.49 ns, the detector filter settled in 4.9
   updates against 3.7, and the first counted decision saw 0.63 ps against 0.06 ps. In the probe
   at ss, 105 C the offset is +9.9, +1.7 and -5.2 mV at 1, 2.8 and 7 mA (first cut -9.3, -16.4
   and about -29 mV), and the regulator's own current at tt rises from 0.85 to 0.95 mA.

   At ss the mid-range steps settle in 0.88 and 1.00 ns with 10.4% overshoot (first cut 3.68 and
   12.30 ns, 13.9%), and at code 127 VREG moves by 0.96 of VREF's step (0.77 before, with
   113.5 mV of headroom left at the top code). The step 126 to 127 still takes 18.90 ns, because
   VREF itself takes 19.07 ns: it jumps by 70% of the step within a nanosecond and creeps the rest
   over about 30 ns. That tail belongs to the DAC, not the regulator.

   The pair and the mirror were sized from the rdac bench's mismatch draws (seeds 1 to 12, tt,
   window_mismatch_mv): 19.91, 16.58 and 14.95 mV with 36, 72 and 144-fin pairs and a 500-fin
   mirror, and 15.50 mV with a 72-fin pair and a 1000-fin mirror (these comparisons ran the
   bench's window runs on the attempt's cell with the 360 pF branch, and the rdac bench itself
   gave 14.37 mV at tt and 15.94 mV at ss with the 144-fin pair). The cascodes add their own
   offset (12.25 mV for the 144-fin pair without them). The attempt used the 144-fin pair and
   the 500-fin mirror.

   The band bench rejected the attempt (``signoff sim signoff/habqdll.toml band``, first cut
   from the clean-clone CI run of commit 0d9739b). At ff, 105 C VREG sat 14 to 18 mV higher at
   code 0 than with the first cut (band 3 0.4476 against 0.4299 V), slow_margin_ps fell from
   7.238 to -0.886 and one point stopped working, and at ff, -40 C the preset's operating point
   failed. At ss, 105 C fast_margin_ps rose from 0.875 to 4.115 and slow_margin_ps fell from
   36.662 to 26.204, but band 0 at code 6 (2.5 GHz) moved by 0.76 ps over its last four cycles,
   the unsettled code 6 that the 96-fin pair gave before (Regulator offset). The ss, -40 C and tt
   points were not run. The probe at ff, 105 C shows the
   cause: the regulator's offset is +16.3 and +6.4 mV at 1 and 2.8 mA (first cut -5.6 and
   -9.6 mV), and the offset grows as the load falls. Its cause has not been isolated. The
   8000-fin pass device runs at less than half of the 500-fin mirror's current density at
   2.8 mA, against about equal density in the first cut, so the mirror's output device sees a
   different drain voltage from its input, and the smaller sink lightens the load further. A next
   attempt should size the mirror for the pass device's density at the line's current (about
   1000 fins), show the offset at ff, 105 C in the probe before the benches, and give the band
   presets a guess for the cascode nodes.

Tap spacing
-----------

The spacing bench (benches/spacing.py) runs the receiver, the input stage and the line with their
real loads on the regulator, with VREF fed from a source through 20 kOhm, the DAC's output
resistance near mid-segment. Every receiver and line device carries its own threshold offset of
15 mV × sqrt(2/nfin), drawn per instance from fixed seeds (1 to 12 in CI, 1 to 30 from
``make spacing30``). Each seed is first run at the nominal lock VREF with both trims at code 16.
HTRIM and DTRIM are then computed from the seed's half-line error and duty error and from the
trims' steps measured on the nominal deck, VREF is moved so that the mixer's view of L to P2 (the
mean of both differential crossings) sits at 78.125 ps, and the seed's last run gives its figure.
When that run misses 78.125 ps by more than 0.1 ps, a second run follows and the spacings are
interpolated between the two. The untrimmed figure is the first run moved to lock with the
nominal VREF response. The figure is the larger of the worst single spacing error and the worst
the absolute mean + 3σ of the sixteen spacings (eight on rising edges, eight on falling edges).

Attempt 0: the first cut
^^^^^^^^^^^^^^^^^^^^^^^^

The first cut has no trims. At tt (12 seeds, schematic, full loads: first-cut mixer input
inverters, sampler, whole interpolator with its output buffer; 501 s of CPU) the figure is
30.8 ps against ±3 ps, and the worst single spacing 22.0 ps (seed 1).

.. list-table:: First cut at tt, 12 seeds
   :header-rows: 1

   * - Spacing
     - Rising mean / σ (ps)
     - Falling mean / σ (ps)
   * - P0 to P1
     - +1.97 / 9.42
     - −3.28 / 9.05
   * - P1 to P2
     - +1.00 / 1.92
     - −0.78 / 3.18
   * - P2 to P3
     - −0.01 / 3.60
     - +0.02 / 2.95
   * - P3 to P4
     - +1.90 / 3.28
     - −2.21 / 2.88
   * - P4 to P5
     - −5.89 / 8.42
     - +5.37 / 7.86
   * - P5 to P6
     - +0.38 / 3.05
     - −0.28 / 3.97
   * - P6 to P7
     - −0.60 / 3.34
     - +1.25 / 3.50
   * - P7 to P0
     - +1.25 / 2.17
     - −0.09 / 3.47

In the nominal first-cut run at tt, L's single-ended high time is 8.5 ps short of half a period
while the crossing-point duty of L/LB is −0.03 ps, so L and LB cross well away from VREG/2. This
confirms the review's F1 (σ 10.7 and 8.3 ps on the junctions, 2 to 4 ps elsewhere, worst of
20 seeds 24 ps). The seeds' duty error (the mean crossing-point duty of L/LB and P4/P0) spans
−17.8 to +8.2 ps, so most of the junction spread is L's duty, which the 90° lock cannot see. The
nominal worst spacing is 1.14 ps here, against 3.4 ps in the review, whose lock point was the
rising edge of P2 alone.

Scaling and load balance
^^^^^^^^^^^^^^^^^^^^^^^^

Every line device was scaled 32× in fins (drivers 128, keepers 64, band loads 320), with the fixed
load at 768 fins rather than 640 to make up for the external gate loads, which no longer count at
this size, and to keep band 2 in reach at ff (see the interpolator note below). The receiver's VREG
stage drives the larger input stage with 48-fin drivers. The following systematic errors
were found on the nominal deck at tt and fixed one at a time (spacing bench, tt, nominal runs).

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - P1 to P2 +2.5 ps on rising edges, 0 on falling edges
     - HTRIM capacitors switched by an nmos at their top plate pass the low half of the swing
       but not the high half, so stages 3 and 4 see less load on rising edges than stages 1 and
       2 with their fixed capacitors
     - capacitors switched at their bottom plate, where the switch stays near VSS
   * - stage 1 3.0 ps faster than stages 2 to 4, half-line error +2.5 ps
     - L and LB lacked the code-16 capacitor that every tap carries, so stage 1 was driven by
       faster edges
     - the same fixed capacitor on L and LB
   * - P1 and P5 high 4.2 ps longer than P0 and P4 (single-ended), P1 to P2 +3.4 ps on rising
       edges across all seeds
     - the duty trim added pull-down legs only, so both rails of the input stage fell faster
       than they rose
     - each bit adds a pull-up on L and a pull-down on LB, and the fixed code-16 copy the
       opposite pair, so that both rails keep equal rise and fall strength
   * - stage 1 4.3 ps faster again with 64-fin legs, then 1.6 ps slower with 68-fin drivers and
       1.1 ps slower with 84-fin drivers
     - the duty trim's legs add to the input stage's drive
     - the input stage is written out in the line, with 92-fin drivers (104 fins left it
       1.8 ps fast)

Attempts on tap_spacing
^^^^^^^^^^^^^^^^^^^^^^^

Every figure below comes from the spacing bench at tt (schematic, seeds 1 to 12, interpolator
taken as its tap selects and bus buffers, which moves no nominal spacing by more than 0.09 ps
against the whole interpolator with its output buffer).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Figure (untrimmed)
     - Cause of the miss
     - CPU
   * - 0
     - first cut, no trims
     - 30.8 ps (30.8)
     - junction σ 9.4 and 8.4 ps from L's duty error, 1.9 to 4.0 ps on the other spacings
     - 501 s
   * - 1
     - line 32× in fins, receiver CK stage scaled, duty trim of nmos legs (2-fin unit), HTRIM
       switched at the bottom plate
     - 21.9 ps (25.8)
     - the receiver's duty error (σ near 6 ps, worst −14.6 ps) lies far outside the duty trim's
       ±2.3 ps, so five seeds end at a range end; the one-sided legs add +3.4 ps to P1 to P2
     - 632 s
   * - 2
     - receiver first stage and replica 24 fins, symmetric duty legs (4-fin unit), input stage
       with 68-fin drivers
     - 5.29 ps (11.6)
     - after both trims the junctions keep σ 0.7 to 1.4 ps, stage 1 is 1.6 ps slow
     - 799 s
   * - 3
     - duty unit 3 fins (0.53 ps a code), input stage 84 fins
     - 4.54 ps (10.3)
     - the line itself changes the duty from L to P4 (mean −1.0 ps, σ about 1.6 ps), and the duty
       trim nulls only the mean of both, which leaves half the difference on each junction; the
       worst figure is the falling P4 to P5 spacing (mean +0.85 ps, σ 1.23 ps)
     - 642 s
   * - 4
     - input stage 104 fins
     - 4.10 ps (10.7)
     - as attempt 3, with stage 1 now 1.8 ps fast, which pushes HTRIM toward code 4
     - 538 s
   * - 5
     - input stage 92 fins
     - 3.72 ps (8.71)
     - half-line error at code 16 now −0.03 ps, duty drift from L to P4 −0.86 ps nominal; the
       rising P0 to P1 spacing (mean −0.70 ps, σ 1.01 ps) and the falling P4 to P5 spacing
       (mean +0.36 ps, σ 1.10 ps) hold the figure, worst single error 2.44 ps
     - 489 s
   * - 6
     - fixed load 768 fins (the design in the tree, see the interpolator note below)
     - 3.39 ps (8.40)
     - as attempt 5: rising P0 to P1 (mean −0.76 ps, σ 0.88 ps) and falling P4 to P5 (mean
       +0.26 ps, σ 1.02 ps), worst single error 2.04 ps
     - 472 s

The non-junction spacings meet their budget from attempt 2 on: σ 0.30 to 0.79 ps and worst
single error 1.7 ps after trim. The row is held by the junctions. A duty trim that reads L and
P4/P0 separately cannot help with one trim on the input stage; what would is a smaller duty drift
along the line (larger or more strongly cross-coupled stages) or a second duty trim on stage 3.

The review's V3 (every receiver and line device 16×: σ 0.5 to 1.2 ps on the non-junction spacings)
is consistent with these runs. At 32× the untrimmed non-junction σ is 0.32 to 0.64 ps at tt, close
to the 1/sqrt(fins) scaling from V3, and the untrimmed junction σ is 2.0 to 2.2 ps with the scaled
receiver.

Interpolator INL at ff on the scaled line
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With a 704-fin fixed load the scaled line was about 3% faster than the first cut in band 2 at ff,
-40 °C, so band 2 reached only 77.3 ps at the window bottom (0.441 V) and the interpolator bench
moved to band 3 at 0.499 V. There the interpolator's INL was 4.54 ps (smallest step 1.40 ps,
pi bench, ff, 194 s of CPU) against 2.5 ps, because its mixing edges speed up with VREG. The
fixed load was raised to 768 fins, so that band 2 holds quadrature at ff again (80.6 ps at 0.441 V),
and the mixing capacitor from 30 to 36 fF, since 30 fF still left 2.57 ps in band 2 at 0.446 V.
The spacing bench in band 1 at ff (VREG 0.415 V, 704-fin load) had given 4.96 ps, with σ up to 1.6 ps on the
junctions and 1.05 ps on the others at that low supply.

Results of the line in the tree
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table:: Spacing bench, seeds 1 to 12, schematic, trims found per seed
   :header-rows: 1

   * - Corner
     - worst_error_ps
     - Untrimmed
     - Worst single
     - Band, lock VREG
     - Line and receiver current from VREG
     - Receiver current from VDD
     - CPU
   * - tt, 25 °C
     - 3.42
     - 8.42
     - 2.03
     - 1, 0.448 V
     - 3.41 mA
     - 0.198 mA
     - 402 s
   * - ss, 105 °C
     - 3.39
     - 8.95
     - 2.17
     - 0, 0.449 V
     - 2.88 mA
     - 0.158 mA
     - 453 s
   * - ff, −40 °C
     - 3.98
     - 8.44
     - 2.49
     - 2, 0.451 V
     - 4.36 mA
     - 0.257 mA
     - 491 s

The junctions hold the figure at every corner: the falling P4 to P5 spacing (tt mean +0.26 ps,
σ 1.02 ps; ss +0.69 ps, 0.90 ps; ff +0.31 ps, 1.22 ps) and the rising P0 to P1 spacing. Every
non-junction spacing has σ of 0.27 to 0.98 ps. The bench takes the band that band search would
take in a window starting near 0.44 V (tt 1, ss 0, ff 2), so that VREG sits inside the window.

The regulator must now deliver up to 4.4 mA into the line at ff, against the 3 mA its pass device
was sized for.

.. list-table:: Interpolator bench, octant 0, schematic, line in the tree, 36 fF mixing capacitor
   :header-rows: 1

   * - Corner
     - Band, VREG
     - INL
     - Smallest step
     - CPU
   * - tt
     - 1, 0.443 V
     - 0.31 ps
     - 2.31 ps
     - 150 s
   * - ss
     - 0, 0.443 V
     - 1.14 ps
     - 2.27 ps
     - 141 s
   * - ff
     - 2, 0.446 V
     - 2.16 ps
     - 1.78 ps
     - 155 s

The quarter delay against an ideal VREG at tt is 73.8 ps at 0.42 V and 44.9 ps at 0.56 V in band 0
(first cut 71.4 and 41.6 ps) and 88.7 and 50.7 ps in band 1 (87.1 and 47.3 ps). Band 3 was first
given two band steps, then 2.3 steps (125.5 ps at 0.44 V and 92.4 ps at 0.50 V at tt, 18 to 19%
above the first cut's 105.9 and 77.4 ps). The band bench found two steps already too many for the
overlap of bands 2 and 3 at ff, 105 °C, and 1.5 steps enough for every band row, so band 3 now adds
1.5 steps (480 fins): 113.9 ps at 0.44 V and 84.2 ps at 0.50 V at tt, 7.5 to 8.7% above the first
cut. The tt spacing figure above was taken with 1.5 steps (attempt 6 with 2.3 steps gave 3.39 ps),
the ss and ff spacing figures and the interpolator figures with 2.3 steps, which changes only an
open switch on every tap in bands 0 to 2.

With band 3 at 1.5 steps and the window of band attempt 11, the CI sign-off run of commit a3e0020
gives 3.42, 3.44 and 4.12 ps at tt, ss and ff (untrimmed 8.42, 8.94 and 8.43 ps), and an
interpolator INL of 0.29, 1.16 and 2.16 ps with smallest steps of 2.31, 2.27 and 1.79 ps.

The 30-seed run at tt (``make spacing30``, seeds 1 to 30, same tree, 1149 s of CPU) gives
4.86 ps (untrimmed 10.24 ps). The falling P4 to P5 spacing holds it (mean +0.38 ps, σ 1.50 ps),
then the rising P0 to P1 spacing (mean −0.38 ps, σ 1.18 ps) and the rising P4 to P5 spacing
(mean −0.90 ps, σ 0.71 ps). The non-junction spacings have σ of 0.39 to 0.75 ps, and the
nominal worst spacing is 1.54 ps. Twelve seeds understate the junctions' σ here by about a third.

The 30-seed runs at ss and ff (``make CORNER=ss spacing30`` and ``make CORNER=ff spacing30`` at commit e44fbc7, with the receiver's 12 pF load-supply filter) give 4.79 ps at ss (untrimmed 10.05 ps, nominal worst 1.68 ps, 889 s of CPU) and 5.16 ps at ff (untrimmed 9.75 ps, nominal worst 1.61 ps, 1009 s of CPU), from transistor schematics. The junction spacings hold the worst at both corners, as at tt, so the 30-seed figure stays 1.3 to 1.8 ps above the twelve-seed one at every corner.

The interpolator selects and bus buffers stand in for the whole interpolator in the spacing bench.
On the nominal deck at tt the whole interpolator with its output buffer moved no spacing by more
than 0.09 ps against them (band 1, VREF 0.440 V).

Receiver for matching
^^^^^^^^^^^^^^^^^^^^^

The receiver's VREG stage was scaled for the larger input stage and for L's duty: first stage and
its bias replica 24 fins (from 2 and 1), first-stage keepers 12, CK drivers 48, output keepers 24,
coupling capacitors 24 fF with 10 kOhm bias resistors (the same 240 ps bias time constant). The
receiver bench now loads CK and CKB with the whole line. At tt it gives a CK delay of 41.6 ps, a
duty error of −0.06% and 0.65 ps of CK to CKB skew at 3.2 GHz (168 s of CPU). At ss the VDD
sensitivity is 0.0216 ps/mV against the project's 0.02 ps/mV (0.032 ps/mV before), so that row
stayed pending until the supply-step run was corrected and the load supply filter enlarged (Receiver,
Attempt 1 on the VDD sensitivity).

Phase detector
--------------

Null error from unequal buffer loads
   The RF buffer drives switch channels, which load less than the switch gates that the LO buffer drives, so the RF path was about 4.5 ps fast and the null sat 3.7 ps off quadrature. A dummy inverter on each RF output (8 fins slvt) gave +0.33 ps at tt and +0.21 ps at ss without the selector, but with it the nominal detector's normal and swapped nulls sat +2.35 and −2.48 ps from quadrature at the lock supply (tt), a timing offset that the swap trim had to take out at every die. With the larger buffers and quad of the present mixer the dummy is 19 fins slvt, and the nominal nulls sit +0.35 and −0.23 ps (tt), +0.13 and +0.08 ps (ss) and +0.75 and −0.53 ps (ff) from quadrature (model bench at the lock supplies, Swap trim along the supply path).

Trim not binary
   Each switched trim node carries about 0.1 fF in series, so the first capacitor values gave a 15 mV step at code 31 to 32. The capacitors are sized against that parasitic and switched with complements on both sides (1.25 mV largest step at tt). At ss the 31 to 32 step still goes the wrong way by 1.25 mV, because the wire estimate does not scale with cfac. Segmenting the two top bits is the planned fix.

MOS capacitors in the trim
   Trim devices with drain and source tied made the first operating-point attempt fail about half the time. Switched ideal capacitors with 1-fin NMOS switches replace them.

Comparator at ff
   At ff, -40 C, the first comparator benches stopped with "timestep too small" near a clock edge, and node shunts and gear integration did not clear it. The cause was the testbench's load inverters on Q and QB, whose outputs had no wire estimate (Closed loop, Comparator decks at ff, -40 C). In the clean-clone CI run of commit 0d9739b no comparator deck stopped at any corner. The bench reruns a stopped deck with another step and prints a notice when it does, and no notice appears in its log at tt, ss or ff, while the kept logs of the last search deck and of the held-decision deck reach their end marker without a stop. The row comparator_decision_held is met at every corner (comp_q_stable = 1 over 10 alternating updates of 1 mV overdrive). Both comparator decks now start with the output latch held at Q low (Doubled wire loads, Comparator start).

   .. list-table::
      :header-rows: 1

      * - Figure (comparator bench, CI run of commit 0d9739b)
        - tt
        - ss
        - ff
      * - decision held across every update
        - 1
        - 1
        - 1
      * - slowest resolve after a 1 mV overdrive (ps)
        - 157.1
        - 270.7
        - 91.7
      * - threshold at trim code 64 (mV)
        - −1.03
        - −0.95
        - −1.15
      * - smallest carry step (mV)
        - 1.85
        - 1.90
        - 1.83
      * - thresholds fall over codes 0, 31, 32, 63, 64, 65, 95, 96, 127
        - 1
        - 1
        - 1
      * - CPU (s)
        - 79.6
        - 75.6
        - 69.3

Detector and calibration
------------------------

Figures in this section come from transistor-level schematic runs in ngspice at the corner named. Mismatch is a delvtrand of 15 mV × sqrt(2/nfin) on every transistor of the selector, mixer and comparator, drawn per instance from seeds 1 to 12 (the generator is seeded by seed and instance, so a seed is the same circuit at every corner). A mismatch figure is the larger of the worst seed and the absolute mean + 3σ.

Attempt 0: the first cut's detector
   The first cut's mixer and filter (no selector, no comparator) were run with line-like drivers at tt, seeds 1 to 12, on the functions of the detector mismatch run (4 ps step, 100 s of CPU). The null sits at +0.43 ps without mismatch and moves by a σ of 1.13 ps (mean of the twelve nulls +0.31 ps, worst +1.81 ps, figure 3.70 ps). The test-mode output is −2.74 mV without mismatch in the normal port configuration and +2.73 mV with the ports swapped, and over the seeds −2.94 mV (σ 0.48 mV) and +3.00 mV (σ 0.70 mV). Read in picoseconds, the normal test-mode output moves by a σ of 0.073 ps and correlates with the null by 0.24, so an offset trim taken in test mode cannot see the null shift. The mean of the normal and swapped nulls sits at −0.06 ps with σ 0.19 ps (worst −0.40 ps), and the two shifts correlate by −0.95. The σ of the null, the correlation and the sign flip of the test-mode output agree with the review (F2, V1, V2). Its mean shift of +1.0 ps was not reproduced with these draws (+0.31 ps here, with a standard error of 0.33 ps over 12 seeds), and the mean of both nulls scatters more than the review's 0.12 ps.

Selector switches wired gate to channel
   The first selector netlist put the select on the drain and the tap on the gate of every switch, so LO swung only 0.12 V and the filter settled 200 mV off. The switches now have the select on the gate.

Duty mode polarity
   P4 keeps the high time of L, because its rising edges descend from L's rising edges. A selector that put P4 on LO for the second duty reading would read the line twice in the same polarity, and the LO buffer's own duty error would not cancel. Select 2 therefore puts P0 on LO and P4 on LOB. No other mode uses select 2 of the LO selector (half-line mode takes P4 through the RF selector). The mean of both readings is L's high-time error plus half of the line's own high-time error from L to P4, which is zero in the duty bench.

Comparator trim of 7 bits
   The first cut's 6-bit capacitor trim stepped the wrong way by 1.25 mV from code 31 to 32 at ss. A set bit moves its capacitor from OB to OA, and an open switch leaves the capacitor in series with the switch node, whose only capacitance was the wire estimate and the switch junction. That estimate does not scale with cfac, so the small bits (capacitor well below the node) grew about as cfac squared and the large ones as cfac, and the 1-fin rvt switches also slowed the largest capacitors at ss. The same design extended to 7 bits (40 to 880 aF) stepped the wrong way from code 63 to 64 by 1.5 mV at tt and 7.4 mV at ss. Switches in slvt, scaled with their capacitor, still left bit 0 gaining 1.58 times from tt to ss against 1.24 for bit 6. Each switch node now carries 1 fF of its own, scaled with cfac, and the bits then gain alike from tt to ss (1.24 to 1.31 for bits 1 to 6). The capacitors (219 to 2780 aF) and switch fins (1 to 8) were set against the simulated bit weights at tt and ss (0.25 V common mode): 1.49 mV a step at tt and 1.99 mV at ss, every carry step positive. The comparator bench (0.25 V common mode) then gives:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - thresholds fall over codes 0, 31, 32, 63, 64, 65, 95, 96, 127
        - yes
        - yes
        - yes
      * - smallest carry step (mV)
        - 1.85
        - 1.90
        - 1.86
      * - mean step (mV)
        - 1.41
        - 1.74
        - 1.14
      * - range about code 64 (mV)
        - −88.5 to +90.5
        - −109.8 to +111.7
        - −71.4 to +73.7
      * - slowest resolve after a 1 mV overdrive (ps)
        - 157
        - 271
        - 92
      * - CPU (s)
        - 143
        - 157
        - 310

   At the filter's common mode the steps are about 1.6 times larger, so the range at ff is ±118.8 mV where the detector uses it. There the carry steps into bits 5 and 6 were 1.6 to 2.8 mean steps, and those two capacitors are now 1637 and 2726 aF (Trim range and the codes of the calibration, below).

Comparator decks at ff, -40 C
   Decks with several comparators stop with "timestep too small" at a latch decision at ff, -40 C, and single ones now and then. The stop moves with the time step, with the group of comparators and with the tolerances. None of the options tried (gear, reltol, abstol, chgtol, vntol, itl4, xmu, rshunt), capacitors on the latch and pair nodes, other flavours or the removal of the output latch cleared it in every case, while tt and ss at -40 C and ff at 25 C run clean. A deck that stops is now run again with a shorter step, and in the mismatch run a comparator search deck that still stops is split in two. A 4 ps step made the same stop appear at tt, so comparator decks keep 2 ps. With this the comparator bench gives its first ff figures (16 decks run again, 310 s of CPU): thresholds falling over every measured code, carry steps of at least 1.86 mV, a range of −71.4 to +73.7 mV about code 64, and a decision held across every update. The cause is open.

Operating point of the mismatch decks
   With several selector and mixer copies in one deck, gmin and source stepping failed, and for some seeds the operating point was found only by the transient's own fallback, which the run checker rejects. A 10 GOhm shunt on every node (``rshunt=1e10``, 50 pA at 0.5 V) gives every deck a direct operating point.

Filter settling in short runs
   The filter takes about 10 ns to settle to 2%. A run that starts with the taps at a rail puts the whole of VREG across the filter until the first edges, and the first runs left a transient of 25 mV. The taps now start at mid-rail, the nominal detector runs 28 periods (8.75 ns) to give the settled state of every configuration, every seed starts from the nominal run's last point (Swap trim along the supply path), and its settled output is fitted with two time constants shared by every record of the run. Against 12 ns runs of three duty-mode seeds, a seed run of 3.2 ns read the mean of both polarities 0.07 to 0.26 ps off, and a run of 5 ns fitted from 2.5 ns 0.02 to 0.05 ps off, so seeds run 5 ns.

Comparator common mode
   The trim steps depend on the comparator's input common mode: the bit weights are about 1.6 times larger at the filter's common mode in normal mode (0.185 to 0.188 V in the loop bench) than at 0.25 V. The mismatch run finds the thresholds at the filter's own common mode. The thresholds summed from single-bit weights missed the direct threshold at the final code by up to 0.8 mV, so the final code of every seed is measured directly.

Trim range and the codes of the calibration
   ``python3 benches/comparator.py range CM`` runs the threshold search of the comparator bench at the input common mode CM, with a bracket of ±300 mV and 15 bisection steps. At the filter's common mode in normal mode (0.185 to 0.188 V over corners with the first mixer) the first sizes stepped 1.6 to 2.8 mean steps across the carries into bits 5 and 6, so a calibration whose codes straddled code 64 halved a distance that held one large step. Bits 5 and 6 are now 1637 and 2726 aF (from 1665 and 2780). The thresholds below are those of ``HABQDLL_CORNER=CORNER python3 benches/comparator.py range 0.185`` on the present comparator (commit c073673, schematic, about 50 s of CPU a corner), with each carry step as a multiple of the mean step.

   .. list-table::
      :header-rows: 1

      * - At 0.185 V
        - tt
        - ss
        - ff
      * - threshold at code 0 (mV)
        - 143.20
        - 172.88
        - 117.73
      * - threshold at code 64 (mV)
        - −1.46
        - −1.07
        - −1.86
      * - threshold at code 127 (mV)
        - −143.23
        - −172.88
        - −117.78
      * - mean step (mV)
        - 2.255
        - 2.723
        - 1.854
      * - steps 31 to 32, 63 to 64 and 95 to 96 (mean steps)
        - 0.97, 1.28, 0.99
        - 0.69, 0.78, 0.69
        - 1.37, 1.97, 1.38

   At 0.200 V the carry steps are 0.90, 1.14 and 0.90 mean steps at tt, 0.63, 0.67 and 0.63 at ss and 1.28, 1.80 and 1.29 at ff, and the ranges are 1.1 to 1.3% narrower than with the first sizes. A smaller bit 6 would bring ff's step from code 63 to 64 under 1.4 mean steps but takes the same step at ss below 0.6 and, at the comparator bench's 0.25 V common mode, toward the wrong sign (0.46 mV at ss now), because that step differs between ss and ff by about 1.3 mean steps whatever the size. The comparator bench gives comp_trim_monotonic = 1 and comp_q_stable = 1 at tt, ss and ff with these sizes.

   The present mixer puts the filter's common mode at 0.205, 0.201 and 0.209 V at tt, ss and ff (loop bench of commit 6676846; the third filter section moves no DC level), within 0.01 V of the 0.200 V column above. The codes that the calibration needs sit about the middle of the range now that the nominal nulls lie within 0.8 ps of quadrature: in the loop bench on the circuit of commit b3e6160 the nominal detector of the detector bench takes its offset trim at code 64, 64 and 63 and flips in swap mode at 66, 65 and 68 at tt, ss and ff, and the whole IP takes its offset trim at 64, 64 and 63 and flips at 63, 62 and 63. Over both sets of draws of that run the codes are:

   .. list-table::
      :header-rows: 1

      * - Codes, seeds 1 to 12 and 1001 to 1012
        - tt
        - ss
        - ff
      * - offset trim
        - 48 to 82
        - 48 to 82
        - 47 to 84
      * - swap flip
        - 47 to 94
        - 45 to 89
        - 47 to 100
      * - final trim
        - 48 to 82
        - 49 to 82
        - 46 to 85
      * - middle of the codes used
        - 70.5
        - 67
        - 73
      * - spare codes below and above
        - 47 and 33
        - 45 and 38
        - 46 and 27

   The offset trim's spread is the comparator's own offset, about 9 codes of sigma, and the swap flips spread by twice the timing offset in codes. No draw ends a search at code 0 or 127 (calibration_range_ends 0 at every corner). The codes used still sit 3.5 to 9.5 codes above the middle of the range (63.5), because the swap flips reach further above the offset trims than below them.

Calibration residual
   The detector mismatch run (``python3 benches/detector.py mismatch 12``, or ``make detector-mismatch``) calibrates every seed as the sequencer would. The offset trim nulls the mean of both test-mode readings, the swap search finds the code at which swap mode flips with the line held at the offset-trimmed lock, and the trim is then set to V0 − (Vs − V0)/2 in codes, halves rounded toward V0. The threshold at each seed's final code is measured directly, and seed 1 is also run at its computed trim with its own comparator 0.2 ps either side of the predicted null. At every corner its decisions bracket the null. In the loop bench the run takes the loop's lock supply (0.4472, 0.4465 and 0.4489 V at tt, ss and ff) and both sets of draws, seeds 1 to 12 and 1001 to 1012, and reads each configuration's slope along the line's supply path (Swap trim along the supply path).

   .. list-table::
      :header-rows: 1

      * - Figure (ps), first set / second set
        - tt
        - ss
        - ff
      * - untrimmed, comparator at code 64 (static_error_untrimmed_ps)
        - 8.33 / 11.82
        - 9.48 / 14.36
        - 7.84 / 10.73
      * - null of selector, mixer and filter
        - 3.19 / 4.22
        - 2.83 / 3.54
        - 3.42 / 4.57
      * - after the offset trim alone
        - 3.04 / 4.10
        - 2.66 / 3.66
        - 3.56 / 4.70
      * - mean of normal and swapped nulls
        - 0.50 / 0.69
        - 0.56 / 0.69
        - 0.47 / 0.56
      * - selector's share of the swap residual
        - 0.100 / 0.139
        - 0.133 / 0.199
        - 0.060 / 0.086
      * - calibrated residual (detector_residual_ps)
        - 0.68 (mean +0.10, σ 0.19) / 1.11 (mean −0.05, σ 0.35)
        - 1.00 (mean +0.09, σ 0.30) / 1.26 (mean +0.22, σ 0.35)
        - 0.77 (mean −0.05, σ 0.24) / 0.93 (mean +0.06, σ 0.29)
      * - CPU of the run, both sets (s)
        - 1599
        - 1571
        - 1649

   The figures are those of the loop bench on the circuit of commit b3e6160 (schematic, three loop benches side by side on eight cores beside the model fits of two corners; with the loop benches alone the run of commit 6676846 took 818 to 856 s). With the loop's tap error (−0.523, −0.136 and −0.538 ps) they give static_error 1.198, 1.133 and 1.312 ps and static_error_second_draws 1.635, 1.396 and 1.464 ps at tt, ss and ff.

   The residual follows the mean of the normal and swapped nulls seed by seed. That mean is the part of the mixer's offset that is not a timing offset and that the test mode, with the RF pair shorted, does not see. The rest is the part of each draw's timing offset that unequal slopes along the supply path leave (Swap trim along the supply path) and the quantization of two searches and the halving, up to about one step (0.2 to 0.3 ps). The run misses its CPU budget of 240 s a corner: both sets took 818 to 856 s in the loop bench of commit 6676846, three loop benches side by side on eight cores.

   On the first mixer, the 30-seed run at tt (``make detector-mismatch30``, seeds 1 to 30, line supply 0.71 VDD, 1569 s of CPU) gives a calibrated residual of 1.16 ps (mean +0.06 ps, σ 0.37 ps), untrimmed 7.33 ps, a mean of normal and swapped nulls of 0.76 ps and a selector share of 0.054 ps.

   The 30-seed runs at ss and ff (``make CORNER=ss detector-mismatch30`` and the same at ff, commit e44fbc7, line supply 0.5054 V at ss and 0.4851 V at ff, transistor schematics) give a calibrated residual of 1.06 ps at ss (mean -0.19 ps, σ 0.29 ps, untrimmed 7.70 ps) and 1.31 ps at ff (mean -0.02 ps, σ 0.43 ps, untrimmed 7.53 ps), in about 660 s of CPU each. At ff the run's own check passed: seed 1, run whole at its computed trim 0.2 ps either side of its computed null, read early on the early side and late on the late side. At ss the check failed. Seed 1 (trim 60, computed residual -0.169 ps) read late on both sides (77.76 and 78.16 ps), so its true null lies more than 0.2 ps early of the computed one. In the loop bench at ss, whose line supply and offset trim point differ, the same seed's check passed. The ss figure is therefore not confirmed by its own check, which stays open in signoff/pending (dr12_detector_mismatch).

Swap trim along the supply path
   A second set of twelve draws (seeds 1001 to 1012, each drawn from one ``random.Random(seed)`` stream over the selector, mixer and comparator in file order) gave the detector mismatch run a calibrated residual of 2.02 ps at tt and 0.4472 V, against 1.29 ps for seeds 1 to 12, with swap flips up to code 124. On the whole IP the two port configurations read different slopes when the tap moves with the DAC code: ``make detector-top`` at tt (codes 10 and 18 of band 1, whole IP open-loop, schematic) read −6.70 mV/ps normal and −7.75 mV/ps swapped, while the mismatch run, which moved the tap at a fixed VREG, used −7.57 and −7.38 mV/ps.

   Cause. VREG supplies the detector as well as the line, and the detector's timing offset moves with its supply: the nominal detector's normal null moved by −0.041 ps/mV and its swapped null by +0.053 ps/mV at tt, and those of draw 1005 by −0.128 and +0.138 ps/mV. Along the loop's path (0.37 ps of tap delay a mV at the lock point) the normal slope therefore falls and the swapped one rises. The swap trim halves the code distance from the offset trim to the swap flip, which is exact only for equal slopes, so a draw with timing offset e keeps about e (1 − swapped slope / normal slope), and the ratio itself grows with e (1.23 nominal, 2.2 for draw 1005). The timing offset came from the mixer's 2-fin input inverters, 0.6 to 0.94 ps a device sigma and 2.3 ps in all (each device of the selector and mixer moved alone by its sigma, tt), and the nominal detector carried 2.4 ps of its own, so every draw's swap flip started 14 to 16 codes above its offset trim. Draws 1004 and 1005 (timing offsets 6.5 and 11 ps) put the swap target past code 127, where the sequencer raises ERROR.

   Bench. The detector mismatch run now reads each configuration's slope along that path, from a second channel with the tap 4 ps late and VREG lowered by 4 ps over the line's gain (from the loop's own fit), for the nominal detector and for every seed, and its check runs each side on the supply at which the loop would put the tap there. Both sets run beside the loop run, every search that ends at code 0 or 127 counts in ``calibration_range_ends``, and a set with such a draw prints no residual. On the unchanged detector the loop bench at tt (commit 48a740e) then gave static_error 2.601 ps, two draws of the second set at a range end and no figure for that set. The loop run at the nominal trim settled 0.467 ps early, where the arithmetic along the path puts it 0.448 ps early. ``make detector-top`` compares the bench's path slopes with the whole IP's at the whole IP's own line gain (0.412 ps/mV): within 0.6% normal and 3.4% swapped at tt.

   The seed decks started with the clocks at mid-rail and only the filter at the nominal level, and the kick of the first edges, which the 3.76 ns seed run fits only in part, read both configurations 0.3 ps low once the mixer was larger (seeds without mismatch against the nominal run, 8-fin input inverters, tt). Every seed deck now starts from the nominal run's whole last point, 28 periods after time 0, with its clocks a period early so that they run on their waveforms from time 0. Seeds without mismatch then read within 0.05 ps of the nominal run, and with mismatch 3.76 ns seed runs agree with 9 ns ones. The duty bench's seeds start the same way.

   Fix. The mixer's input inverters are 16 fins, its stacks 24 fins and the switching quad 16 fins. The quad's pmos switches had moved the mean of both nulls, which the swap trim keeps, by 0.15 ps a device sigma at 4 fins (0.30 ps in all), and over both sets that mean's sigma is now 0.13 to 0.15 ps. The RF dummy load is 19 fins, which puts the nominal nulls of the detector bench within 0.8 ps of quadrature at every corner, the normal one late (+0.35, +0.13 and +0.75 ps at tt, ss and ff, model bench), so the nominal swap flip lies within two codes of the offset trim. Band search reads the normal null before the swap trim, and with 22 fins it sat 0.48 ps early at ss, where band 0's fast margin at 105 C is under 1 ps: the model bench's band search then missed band 0 at 4 GHz. The selector's dummy buffers and the line's selector copies follow the input inverters, which adds 56 fins of rvt gate to every tap, and the line's fixed loads are 22 fins smaller on each side to give it back. With 12 and 28 fewer the band bench's ss, 105 C fast margin moved by +0.11 and +0.28 ps, and with 22 fewer every band margin at tt, ss and ff (-40 and 105 C) lies within 0.1 ps of the CI run of commit a8c05f3. The benches that stand in for the detector with gate pairs (band, model, noise, interpolator, psrr, regulator step) carry the same 56 fins on the taps the selector reads. Bits 5 and 6 of the comparator trim are 1637 and 2726 aF (Trim range and the codes of the calibration).

   Attempts, each a detector mismatch run of both sets at the lock supplies (0.4472, 0.4453 and 0.4494 V at tt, ss and ff), schematic. Figures are the calibrated residual of the first and second set in ps.

   .. list-table::
      :header-rows: 1

      * - Detector
        - tt
        - ss
        - ff
        - Result
      * - 2-fin input inverters, 6-fin stacks, 4-fin quad (before)
        - 2.83, two draws at code 127
        -
        -
        - timing offset sigma 3.0 ps, slope ratio 1.29 ± 0.30
      * - 8-fin input inverters, 12-fin stacks, 16-fin slvt quad
        - 1.05 and 1.00
        - 0.86 and 0.97
        - 0.77 and 1.85
        - draw 1005 at ff: timing offset 3.1 ps, slope ratio 1.48, residual −1.56 ps
      * - 8-fin input inverters, 12-fin stacks, 16-fin rvt quad
        - 1.32 and 1.30
        -
        -
        - slopes alike along the path (ratio 1.05 ± 0.11) but the mean of both nulls at 0.27 ps sigma, from the quad's smaller overdrive
      * - 16-fin input inverters, 12-fin stacks
        - 1.01 and 0.77
        - 1.07 and 1.10
        - 1.11 and 1.25
        - the loop settled 1.92, 1.49 and 0.98 ps early (clean-clone CI run of commit c073673), see below
      * - 16-fin input inverters, 48-fin stacks
        - 0.89 and 1.39
        - 1.61 and 1.65
        - 0.70 and 1.61
        - timing offset sigma 0.99 to 1.17 ps; an rvt quad on these stacks gave 0.74 and 1.48 at tt
      * - 16-fin input inverters, 24-fin stacks, 22-fin dummy
        - 0.56 and 0.97
        - 0.74 and 1.15
        - 0.88 and 0.92
        - timing offset sigma 0.84 to 1.02 ps, slope ratio 1.08 to 1.24, codes 43 to 96
      * - the same with the 19-fin dummy (loop bench of commit 6676846)
        - 0.74 and 1.18
        - 0.92 and 1.22
        - 0.68 and 1.11
        - slope ratio 0.93 to 1.46, codes 46 to 100; static_error_second_draws 2.093 ps at ff, see below
      * - the same with a third filter section (adopted; loop bench on the circuit of commit b3e6160)
        - 0.68 and 1.11
        - 1.00 and 1.26
        - 0.77 and 0.93
        - codes 45 to 100; static_error_second_draws 1.635, 1.396 and 1.464 ps, see below

   The nominal trim from the whole IP. With 12-fin stacks the loop settled 1.92, 1.49 and 0.98 ps early at tt, ss and ff, where the detector bench's arithmetic put its nominal trim 0.48 ps early at most. Open-loop runs of the whole IP (``make detector-top``, tt) put the normal null 1.3 ps and the swapped null 0.3 ps from the bench's, so the bench's drivers gave the nominal detector another timing offset than the line's taps do. The lightly loaded input inverters' delay follows the edge at their input: with 12, 24 and 48-fin stacks the whole IP's normal null sat 1.3, 1.0 and 0.3 ps from the bench's. Drivers sized to the line's edges at tt (L rising in 45 ps and falling in 36 ps, P2 in 48 and 41 ps, 10 to 90 percent) moved the bench's normal and swapped nulls both early, by 1.2 and 1.8 ps (−1.50 and −1.60 ps against the whole IP's −1.62 and +0.49 ps), and driving P4 and P0 as the line does changed neither, so no driver of the bench stands in for the whole IP's nominal detector. The loop bench therefore calibrates the nominal detector on the whole IP, as the sequencer does: six open-loop runs at the lock estimate (normal and swap two codes either side, both test-mode configurations at it) give the offset and swap trims with the detector bench's comparator table, and the loop runs at that trim. At tt this gives offset trim 64, swap flip 60 and trim 66 (predicted residual −0.13 ps), where the bench gives 64, 63 and 64, in 332 s of CPU. The detector bench still calibrates every draw of both sets.

   The trim's quantization takes a large share of what is left. A code is 0.37 ps at tt and 0.48 ps at ss along the path, the offset search's rounding passes into the result whole and the halving's by half.

   Result of the mixer sizes. With the whole IP's trims the loop bench of commit 6676846 (schematic) settled with a tap error of −0.537, +0.114 and −0.984 ps at tt, ss and ff, and gave static_error 1.276, 1.038 and 1.660 ps on seeds 1 to 12 and static_error_second_draws 1.719, 1.331 and 2.093 ps on the second set, with no draw at a range end, so the second set missed at ff by 0.09 ps. There the whole IP's trims (offset 63, swap flip 63) left its open-loop nulls 0.50 ps early of quadrature, and the closed loop sat another 0.49 ps early, dithering between codes 23 and 24 where the whole IP's normal output crosses the comparator's threshold at code 21.8. The comparator decides on the filter's output at its clock edge, not on its mean: behind two sections the filter carried a ripple of about 3 mV peak to peak at twice the input clock, and the clock edge (CKDIV, 80 ps into the input period at ff) fell near its low point, so the comparator read 1.38 mV below the mean in the loop (0.44 mV at tt and under 0.05 mV at ss, where the edge falls 102 and 131 ps into the period). The whole IP's open-loop runs at ff read the same 1.48 to 1.51 mV in both port configurations and 0.00 to 0.03 mV in both test modes, so the offset trim does not see it and the swap trim does not remove it: it moved the lock by about 0.23 ps at 6 mV/ps, as it would on silicon. The rest is the threshold table, whose bit weights the nominal stage reads on a grid of 0.78 mV cells (1.56 mV for bit 0 at ff, where the comparator bench gives a 1.854 mV mean step), and the integrator's dither.

   Fix: a third filter section. The filter now has a third RC section on the comparator's inputs, 30 kohm and 11.7 fF (0.35 ns), where the plan had two (Changes to the plan, Low-pass filter of three sections). Its capacitor equals the second section's, so the comparator's kick lands on the same capacitance. At ff the ripple at the comparator went from 3.13 to 0.52 mV peak to peak in the whole IP's open-loop normal run at band 2 code 20 (a 28 ns run, the filter's mean −4.131 and −4.124 mV), and in the detector bench at ff the filter's output at the comparator's evaluating edge sat 1.69 mV below the mean of the period before it with two sections and 0.02 mV with three. The detector bench's other figures at ff stayed: gain 6.503 mV/ps, null −0.077 ps from quadrature and test-mode offset −9.74 mV with both filters; its lpf_ripple_mv (the largest departure from the mean over an update) went from 2.41 to 3.40 mV, because it now catches the comparator's kick at the reset edge, a short spike of 3.4 mV from the mean, and the filter's settling to 2% from 12.58 to 12.73 ns. The loop bench on the circuit of commit b3e6160 (schematic, one corner a run) settles with a tap error of −0.523, −0.136 and −0.538 ps at tt, ss and ff, and gives static_error 1.198, 1.133 and 1.312 ps and static_error_second_draws 1.635, 1.396 and 1.464 ps, with no draw at a range end (calibration_range_ends 0 at every corner). The whole IP's trims are the same codes as before (offset 64, 64 and 63, swap flip 63, 62 and 63). The model's fit of the detector has two time constants, 0.7 and 1.9 ns at tt (0.5 and 1.1 ns with two sections), which the committed fits now carry (make model-params), and four ignored decisions still settle the largest band-search swing to 0.014 of a trim step at 4 GHz in the model (Logic, Searches and votes).

Duty-mode bench
   The duty bench (``benches/duty.py``) drives L/LB and P4/P0 through the selector from line-like clocks whose high time is 3 ps short or long, with the RF pair held at opposite rails, and reads both LO polarities (select 0, then select 2) on the filter, and then a comparator at code 64 fed with each settled output. At tt the direct polarity reads 3.32 mV/ps and the inverted one −3.32 mV/ps, nominal cells read a known +3 ps as 2.99 and 3.00 ps, and each comparator decision has the sign of its filter output (``HABQDLL_CORNER=tt python3 benches/duty.py``, commit 6676846, schematic, 32 s of CPU). On the first mixer the fault patch (select 2 wired straight) made the inverted polarity read +3.55 mV/ps, so the sign check failed and the mean of both polarities read 0.00 ps for a 3 ps error.

   The mismatch bench (``python3 benches/duty.py --seeds``, duty_mismatch in sign-off, seeds 1 to 12, tt only) reads each seed's two polarities at +3 ps, each seed starting from the nominal run's last point, and takes the mean of both with the nominal direct slope. Its decks run with a 2 ps step. With the 4 ps step of the detector's decks, seeds without mismatch read the mean 0.105 ps low (2.895 against the nominal deck's 2.997 ps): a seed deck started afresh settled at 9.583 mV where the nominal deck of the same cells settled at 9.926 mV, because that step moves a settled level by up to 2.6% with the other channels' edges in the deck. With 2 ps both settle at 9.61 to 9.62 mV, and with 1 ps at about 9.67 mV (tt, +3 ps, runs of 12 to 20 ns). With 4 ps the bench read duty_mean_error 0.304 ps (clean-clone CI run of commit 4aa801c); with 2 ps it reads 0.186 ps (mean −0.025 ps, σ 0.054 ps) and one polarity alone 2.84 ps, in 258 s of CPU (commit 6676846, tt, schematic). Runs with mismatch on one part alone (4 ps step, commit 4aa801c, tt, schematic, seeds 1 to 12) spread the mean of both polarities by σ 0.049 ps from the selector and 0.029 ps from the mixer, whose input inverters give 0.026 ps of it. The seeds run at tt only; ss and ff print slope and sign.

Nominal null with the selector
   The detector bench at tt (selector, mixer, filter and comparator, no mismatch, 370 s of CPU) read a gain of 7.69 mV/ps with the first mixer, a null 0.79 ps late (0.26 ps without the selector), a test-mode output of −3.08 mV and a filter settling time of 10.6 ns. The selector loads LO and RF alike, but the RF buffer's dummy load had been sized for a null near quadrature without it, and the swap trim took that offset out with the rest. The present mixer's dummy is sized with the selector (Null error from unequal buffer loads). Its fit in the model bench at tt (schematic, the committed tt fit) reads a gain of 6.14 mV/ps, a timing offset of +0.29 ps, a test-mode output of −20.2 mV in normal mode, which the offset trim cancels against the swapped one, and filter time constants of 0.5 and 1.1 ns. The detector bench itself has not been run on the present mixer.

Interpolator and sampler
------------------------

Contention at the mixing node
   With tri-state slices a capacitor on the mixing node made INL worse (12 fF gave 2.0 ps, 24 fF gave 5.7 ps), because the slices switching to the late input pull against the early ones. Weak select enables gave 4.4 ps, 4-fin enables 0.8 ps.

All-rvt interpolator at low VREG
   At tt, band 1 (0.445 V) INL was 6.1 ps, and at ss (0.41 V) there was no output. The slices and the output inverter are lvt.

Code-dependent bus load
   A transmission-gate slice loads a bus with its inverter's gate only while it is selected. With 4-fin rvt bus buffers every slice moved between the buses shifted the bus edge by about 3 ps at tt, which gave 36.7 ps INL and steps that went backwards. Two-stage bus buffers (12 fins lvt, then 64 fins slvt) leave about 0.2 ps a slice. A single 48-fin stage was more than the 2-fin select devices could drive.

Mixing edge at ff
   The unstacked slice inverter is about twice as strong as the tri-state stack, so the mixing edges got faster and INL at ff was 4.1 ps with 10 fF and 3.0 ps with 20 fF on the mixing node. 30 fF gives 2.2 ps at ff and 1.5 ps at ss. More would help ff and hurt ss.

INL at ff
   The clean-clone CI run of commit 0d9739b gives an INL of 0.30 ps at tt, 1.16 ps at ss and 2.16 ps at ff against 2.5 ps (stretch 1.5 ps), on octant 0 at 3.2 GHz (line in band 2 at VREG 0.4458 V at ff). The ff figure is a one-sided bow. Every code lies late of the end-point line, by 1.91 to 2.16 ps at codes 7 to 11 and most at code 9, and the steps shrink from 2.69 ps at code 3 to 1.80 ps at code 16 (mean 2.39 ps). The bow is already on the mixing node. The fall of MIX read at 0.35 VREG, where the output inverter switches at ff (0.45 VREG at tt), follows the output edge within 0.07 ps at every code, and the output inverter and buffer add a delay that is constant within 0.04 ps from code 6 on.

   Two terms of opposite sign make it up. A copy of the ff deck that also saved the buses (same VREG and band, 64 s of CPU) shows each bus edge moving with the slices it drives: from code 0 to 16 the rising edge of BUSA comes 2.3 ps earlier and that of BUSB 2.4 ps later, about 0.145 ps a slice, while SELA, SELB and the taps move by under 0.05 ps. Weighted by the code, this bends the phase early by about 8 × 0.145 ps = 1.16 ps at mid-octant, the size and sign of the ss figure. The mixing itself bends it late by about 3.3 ps at ff. There the 20 to 80% fall of MIX takes 32.7 ps at codes 0 and 16, shorter than the 38.2 ps between the taps (54 ps against 39.2 ps at tt, 83 ps against 41.4 ps at ss). The slices that still hold the late tap then fight those that have switched, MIX pauses partway down until the late tap arrives, and with the output threshold at 0.35 VREG the pause is read late for every code above about 5. Read at 0.7 VREG, the diagnostic record bends the other way, 3.34 ps early at code 4.

   Margin at ff needs a mixing edge longer than the tap spacing at ff, from more capacitance on MIX or weaker slice drivers. The recorded sizes (3.0 ps with 20 fF, 2.57 ps with 30 fF, 2.16 ps with 36 fF) point to about 45 fF for the 1.5 ps stretch, a slower edge at ss and more noise, so the noise round must size the two together. The bus term offsets part of the mixing term at ff, so faster bus buffers or lighter slice gates would raise the ff INL by up to 1.16 ps unless the mixing edge is slowed with them.

Dynamic sampler flop
   The first, dynamic sampler flop had a floating output at DC, and a keeper then beat the stacked pull-up so that harmonic lock read 0/0 at 4 GHz. A static master-slave flop replaces it.

Sampler at 4 GHz and VREG at 0.6 VDD
   The flsamp bench sweeps the edges of P1 and P3 from 40 ps before L to 40 ps after it in 1 ps steps, one step a cycle, and stops at tt and ss at VREG = 0.6 VDD because the captured bits do not change exactly once. The bench is not the cause. At tt, 0.42 V, the flop does not complete a change of state within one cycle. The P3 flop's master stays at intermediate levels (M3 0.27 to 0.33 V and MB3 0.20 to 0.30 V) through every closed phase of the first 3 ns, and S3 keeps the level it had from the start at every offset. The P1 flop's slave needs three cycles to rise after its first capture (0.03, 0.27 and 0.42 V at the reads). The slave nodes are driven by 1-fin rvt devices at 0.42 V and carry the level-up's 4-fin slvt input gates, a likely cause that has not been isolated. Because the flop carries its state from cycle to cycle, the sweep measures its history. The same deck started at 140 ps before L in 2 ps steps gives one change on each output (rising P1 caught up to −19.0 ps, falling P3 up to +2.9 ps). With the data toggling every cycle, so that every capture is a change of state, a high level on the slave nodes at the read reaches only 0.52 to 0.80 of VREG at tt, 0.42 V, and 0.50 to 0.67 at ss, 0.40 V, never the 0.8 of VREG that the bench takes as decided. These are schematic runs of benches/flsamp_sweep.sp and a toggling copy of it, on commit 69203d1.

   At tt, 0.8 VDD, and at ff at both ends of the window, the sweep gives one clean change (ss at 0.8 VDD is not reached). Every true-lock and harmonic-lock state after 12 cycles that the bench reaches is right: 4 GHz at 0.6 VDD at tt and ss, and both frequencies at both ends at ff.

   .. list-table::
      :header-rows: 1

      * - flsamp at 4 GHz (schematic)
        - rising P1 caught up to (ps)
        - falling P3 caught up to (ps)
      * - tt, VREG 0.56 V
        - −8.5
        - −3.4
      * - ff, VREG 0.441 V
        - −14.0
        - −0.7
      * - ff, VREG 0.588 V
        - −5.5
        - −2.6

   The ff rows come from ``HABQDLL_CORNER=ff python3 benches/flsamp.py``, which prints a setup margin of 17.23 ps and a hold margin of 31.91 ps (an eighth of the period on either side of L). The tt row is the bench's own sweep deck run alone at 0.8 VDD, which the bench does not reach at tt, and it alone would give 22.73 and 34.61 ps. A sampler that settles within one cycle at 0.6 VDD (stronger latches or a lighter level-up input) is left to the next design round.

Logic in ngspice
----------------

Reset at time 0
   Icarus takes the inputs of time 0 before its processes wait on them, so a reset held low from the start was missed and the outputs stayed undefined until the first CKDIV edge. The bridge lines OR a 20 ps start pulse into RST_N.

Node named ERROR
   The operating-point listing printed the node ERROR, which the run check read as a failure. Decks with the logic use .options noinit.

Closed loop
-----------

Loop run cost
   The first cut's loop run took 43 minutes of CPU at tt (7.0 s per simulated ns, 72 updates after a 6 ns start, 3 ps maximum step), so one corner of the loop bench alone was above the 25 minutes allowed for a bench at one corner. The run now stops once lock holds. A copy of the logic's LOCK, delayed 2 ns by a d_buffer in the testbench, ends the transient through ``stop when``, so the update that raised LOCK is in the record and every figure is still judged on the waves. The lock window register is preset to 16, the reset is released after 3 ns instead of 6 ns, and the preset starts 13 codes from the probes' lock estimate (at least 12 are required, and the bench checks the distance to the settled code from its own waves). On the first cut's deck at tt (band 1, seeds none) the stop came 215 ns after the start, 43 updates from a start 18 codes off, and the run took 954 s of CPU at a 3 ps step (4.4 s per ns) and 689 s at 5 ps.

Maximum step
   Open-loop probes of the first cut's deck at tt (band 1, code 12, 16 cycles after a 3 ns start) compared maximum steps of 3, 4 and 5 ps. At 4 ps the rising L to P2 delay moved by 0.003 ps, the falling edge by 0.025 ps, the filter output by 0.09 mV (0.012 ps) and every tap spacing by under 0.07 ps. At 5 ps the falling edge moved 0.18 ps, which is outside the 0.1 ps allowed. The loop runs at 4 ps, which saves about 15% against 3 ps (1089 s for 323 ns at tt, 977 s at ss, 64-update runs of the first cut's deck).

Code walk at ss
   In the first cut's ss run the code walked from 19 to 23 over the last 60 updates. A 72-update run of the first cut's deck at ss (3 ps step, start 20 codes off) repeated it as a limit cycle between codes 20 and 23 with a period of about 40 updates. Neither the reference nor the regulator drifts: VREF at code 20, the filtered string top (T16) and the regulator's tail bias (NT) stayed within 0.1 mV over the run, VREG at code 20 moved 0.4 mV in 170 ns, and a run of DAC and regulator alone from the same preset moved VREF by 0.7 mV and VREG by 0.3 mV in 600 ns. The null lay between codes 21 (filter output 3.2 mV, read late) and 22 (5.1 mV, read early). From code 20, eight late decisions stepped to 21 and eight more to 22, and the sixteenth equal decision started the slew, which steps on every update. The filter and the regulator answer a step about one update late, so the code passed 22 on stale decisions and reached 23, and the same happened on the way down. The SLEW register now resets to 32, so the slew needs four steps in one direction, which only a disturbance larger than the dither brings. The same run with SLEW at 32 (4 ps step, 64 updates) settled into a dither between codes 21 and 22, and at tt between 12 and 13.

Stationarity figure
   ``code_drift_lsb`` is the difference between the mean codes of the two halves of the last 16 updates. A settled loop dithers between two codes with about 8 to 10 updates on each, because a step needs 8 equal decisions (STEP). Within 16 updates the two halves then differ by anything from 0 to about 1 LSB, depending on where the window falls in the dither: the first cut's tt runs gave 0.75 (3 ps and 5 ps, stopped at LOCK) and 0.625 at the end of 64 updates with SLEW at 32, the ss run with SLEW at 32 gave 0.625. The figure therefore separates a walk of several codes from a dither only where it exceeds 1 LSB.

Static error between the detector testbench and the loop (F3)
   The first cut's loop settled with the 90-degree tap +1.53 ps late at tt, while the detector testbench put the null at +0.33 ps. The testbench ran its detector at VREG = 0.71 VDD (0.497 V), and the loop locks at tt in band 1 at 0.430 V. The same testbench at 0.430 V put the null at +2.74 ps (and at +0.26 ps at 0.497 V, both from a uic start, tt), because the timing offset of the mixer path, balanced at 0.5 V by the dummy inverter on the RF buffer, grows as VREG falls. In the loop deck itself, open-loop probes at codes 8 and 12 put the filter output's zero at +2.45 ps, so the line's tap waveforms against the testbench's drivers account for -0.3 ps. The comparator at trim 32 read early only above about +6 mV of filter output, and the loop settled there (filter output +5.8 mV at code 12, code 12 to 13), which is -1.0 ps. The three terms, +2.74 - 0.3 - 1.0 ps, give the +1.44 ps mean of the first cut's settled error at tt. The loop bench therefore runs the detector calibration at the VREG that its probes find at the lock estimate, not at a fixed fraction of VDD.

Loop runs of this round
   The table lists the loop runs of the deck with the selector, the 7-bit comparator and the scaled line (757 transistors), transistor-level, no mismatch in the loop itself. Two earlier versions of the revised deck were run: A, whose comparator search in the detector mismatch run still failed at ss and ff, and B, with the window of band attempt 10 and the line before its final fixed load. Each run starts 13 (A) or 14 (B) codes above the probes' lock estimate, and takes its comparator trim from the detector mismatch run (seeds 1 to 12) at the VREG of that estimate.

   .. list-table::
      :header-rows: 1

      * - Run
        - Comparator trim
        - Result
        - Settled tap error (ps)
        - Drift (LSB)
        - CPU (s)
      * - A, tt
        - 55, swap trim (the check seed read early on both sides of its null)
        - LOCK after 33 updates, code 11, 10 codes from the start
        - -1.73 (worst 1.88)
        - 1.0
        - 1436 for the bench
      * - A, tt
        - 63, offset trim only
        - LOCK after 44 updates, code 0 to 1 (bottom of band 1)
        - +1.12
        - 1.0
        - 1091 for the loop run
      * - A, ss
        - 64, the detector run failed (comparator threshold outside +-100 mV)
        - pinned at code 0 from update 22, no LOCK
        - +1.48
        - 0
        -
      * - A, ff
        - 64, the detector run failed (time step too small in the comparator search)
        - no LOCK within 48 updates (3 ps step), code 1 to 2
        - +1.67 (worst 2.40)
        - 0.625
        - 1840 for the bench
      * - B, ss
        - 58, swap trim (offset trim 63, swap flip 74), check seed agrees
        - LOCK after 40 updates (200 ns), code 30, 14 codes from the start
        - -0.50 (worst 0.71), static_error_ps 1.374 with the residual of 0.872
        - 0.75
        - 1331 for the bench: loop 844, probes 57, detector run 428
      * - B, tt
        - 56, swap trim (offset trim 64, swap flip 80), check seed agrees
        - LOCK after 40 updates (200 ns), code 17, 17 codes from the start
        - -0.35 (worst 0.50), static_error_ps 1.580 with the residual of 1.234
        - 1.0
        - 1403 for the bench: loop 973, probes 71, detector run 358
      * - B, ff
        - 54, swap trim (offset trim 64, swap flip 84), check seed agrees
        - LOCK after 47 updates (235 ns, 3 ps step), code 15, 24 codes from the start
        - -0.26 (worst 0.52), static_error_ps 1.774 with the residual of 1.513
        - 1.0
        - 2307 for the bench: loop 1414, probes 111, detector run 779, above the 1500 s allowed

   In version A the untrimmed or offset-trimmed detector put the null several ps late of quadrature in the deck, so the loop ran to the slow end of the band it was preset in. The swap trim from the detector mismatch run moved the tt run by 2.85 ps for 8 trim codes and left it 1.73 ps early, in a run whose own check seed had failed.

Supply node of the top-level instance
   With 113 nodes on the habqdll instance, ngspice 45 turned the node VDD, named like the parameter vdd, into a node named {vdd}, so that the whole IP ran from its initial charges with no supply current (VREG fell 95 mV in 23 ns). With the 103 nodes of the first cut the same line worked. The loop testbench names its supply node SUPPLY.

Logic messages in the loop deck
   The tt run of version A logged eight "XSPICE time is behind vtime" messages from the d_cosim instance, each with the logic 0.6 ps ahead of ngspice after a rejected step. The logic's outputs carry 1 ps of delay and 20 ps edges, and the codes read from the waves follow the integrator's rules, so the runs were kept. The first cut's runs had none.

Loop runs in the sign-off run
   The CI sign-off run of commit a3e0020 ran the loop bench at tt, ss and ff (transistor-level, 757 transistors, detector mismatch run with seeds 1 to 12 at the VREG of each corner's lock estimate). Every corner locked and stopped at LOCK.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Lock band and code
        - Start error (ps)
        - Settled tap error (ps)
        - Detector residual (ps)
        - static_error_ps
        - code_drift_lsb
        - CPU (s)
      * - tt
        - 1, 14
        - -5.81
        - -0.28
        - 1.11 (mean 0.26, σ 0.28)
        - 1.39
        - 0.875
        - 1645
      * - ss
        - 0, 24
        - -4.00
        - -0.48
        - 0.93 (mean 0.09, σ 0.28)
        - 1.41
        - 0.875
        - 1542
      * - ff
        - 2, 14
        - -7.85
        - -0.21
        - 1.95 (mean 0.47, σ 0.49)
        - 2.15
        - 1.0
        - 2601

   The static error misses at ff. The detector's residual there is 1.95 ps at the lock point in band 2, against 1.51 ps in an earlier ff run that locked at another point and 0.96 ps in the detector mismatch run alone at 0.66 VDD, so the residual after the swap trim moves with the line supply at ff. The residual follows the mean of the normal and swapped nulls, the part of the mixer's offset that is not a timing offset (Detector and calibration, Calibration residual). No design attempt on it has been made yet, and the row stays pending at ff.


Closed loop with the sequencer
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The loop deck now runs the real sequencer, compiled with presets that start it in acquire with the trims loaded (Sequencer, below). The bench no longer finds the lock with its own ladder of probes. It fits the loop model at its corner (benches/model.py, ``fit_for_corner``), takes the band and lock code from the model, and runs one open-loop probe of the whole deck at that code to correct the estimate before it presets the start 14 codes away. Figures of this section come from transistor-level runs of the loop bench (``HABQDLL_CORNER=tt|ss|ff python3 benches/loop.py``) on a machine running up to eight processes on eight cores.

Coarse steps cut short by a stale decision
   The first tt run with the sequencer took 40 updates, against 36 with the old integrator, because the code stepped 1 LSB an update from the start (31, 30, 29, ...). The first decision read the filter as the preset left it and stepped 2 LSB the wrong way, and the second decision was then a reversal, which ended the coarse steps. The same happens in the product, where acquire follows the band search's last reading at code 6. A reversal on the second decision no longer ends the coarse steps (rtl/integrator.sv, test_a_stale_first_decision_keeps_the_coarse_steps). The tt run then locked after 33 updates (165 ns) and the ss run after 37.

Relock on a VDD step at ss
   The loop model's VDD step case (design review DR8) lost LOCK at ss on the -35 mV step at 2.5 GHz: the reference falls by about 3 codes over microseconds and the regulator's direct path moves VREG by about 1 code more, and with dither the code left its ±2 LSB window. A held LOCK now falls only when the code leaves ±4 LSB of its anchor, and the anchor follows the code by 1 LSB at the end of every lock window. The model bench then gives vdd_step_lock = 1 at ss. The walk after a frequency change still outruns the anchor: in the logic bench's relock case (3.2 to 3.35 GHz) LOCK fell after 34 updates, once the code had moved 5 codes.

Comparator decks at ff, -40 C
   The cause of the "timestep too small" stops at a latch decision was the testbench's own nets: the load inverters' outputs on Q and QB (LQ, LB) had no wire estimate, and their bare drain capacitance made a node too stiff for the latch's edge. With {cwire} on those nets the comparator bench at ff ran every deck at its first step (162 s of CPU, against 375 s with reruns), and so did the detector mismatch run. The rerun decks had measured some thresholds at shorter steps and in split decks: the detector residual at the ff lock point (band 2, VREG 0.4505 V) fell from 1.95 to 1.52 ps with nothing else changed (``make detector-mismatch CORNER=ff`` with the line supply 0.4505 V, seeds 1 to 12).

Static error at ff
   Attempt 1 was the comparator fix above, attempt 2 took the offset trim at the supply of band 0 code 121 (0.534 V), where the sequencer takes it, with the swap trim at the lock supply: the residual was 1.55 ps against 1.46 ps with both at the lock supply (same run otherwise, seeds of 4 ns), so the loop bench keeps the lock supply for both. Attempt 3 shortened the seed runs from 5 to 4 ns for run cost, which moved the ff residual from 1.52 to 1.46 ps. The ff loop run then gave a settled tap error of -0.12 ps and a static error of 1.58 ps, inside the 2 ps row.

   The product's trim point at tt and ss (``python3 benches/detector.py mismatch 12 VREG TRIM_VREG`` at commit 805d42e, seeds 1 to 12, transistor schematics): with the line at the loop's lock supply and the offset trim at the supply of band 0 code 121 from the committed fits, the calibrated residual was 1.156 ps at tt (line 0.4472 V, trim 0.5375 V; mean +0.310 ps, σ 0.282 ps) against 1.232 ps with both at the lock supply (mean +0.315, σ 0.306), and 0.907 ps at ss (line 0.4474 V, trim 0.5262 V) against 0.906 ps. Each run's own check passed. Taking the offset trim where the sequencer takes it moves the residual by -0.08 ps at tt, +0.001 ps at ss and +0.09 ps at ff, so the static error at the product's trim point stays within 0.1 ps of the loop bench's figure, which keeps the lock supply.

Maximum step at ff under d_cosim
   With every testbench net of the loop deck carrying {cwire}, a 4 ps step at ff ran one 33 ns deck through but stopped two full runs with "timestep too small" (cause unrecorded) at 12.9 and 14.1 ns, after the Icarus shim reported "XSPICE time is behind vtime" at CKDIV edges. The ff run keeps 3 ps.

Supply ripple after lock
   At ss the run goes on after the stop at LOCK: the control block starts 30 mV pk-pk at 100 MHz on VDD at the time of the stop (``alter`` of a zero-amplitude sine with its delay set to that time), resumes, and stops 5 ns plus three ripple periods later. The interpolator stays at code 0 and the loop keeps dithering. The ss run gave 1.95 ps pk-pk at the interpolator output (row supply_jitter, 4 ps) and 5.28 ps at CKOUT, where the output buffer and its level-up on VDD add their own VDD delay (project row supply_jitter_ckout, 4 ps, missed). Only one ripple phase has been run on transistors.

Model against transistors
   The loop bench runs ``model.trajectory`` from the same preset and trim and prints model_error_pct, the largest difference between the per-update tap errors of the transistor run and of the model during the run, as a percentage of the initial error. It was 26.1% at tt, 21.7% at ss and 30.2% at ff (limit 20%). The model's error trajectory runs about 1.2 to 1.8 ps above the transistors' from the start and settles about 0.3 to 0.5 ps from them. The closed-loop deck holds VREG 4 to 6 mV higher at the preset code than its own open-loop probe at the same code (0.4628 to 0.4656 V against 0.4595 V at tt, code 30, band 1), with the same selects, trims and reset state, and the model is fitted from line runs that agree with the probe. Moving the model's line onto two probes of the whole deck made it worse (30.7% at tt, 26.2% at ss), so the model is compared as fitted. The offset comes from the start of the loop deck: until the logic's first reset edge (the 20 ps pulse that Icarus needs, ending at 30 ps) the output bridges hold every select low, so all DAC string switches close and LDO_EN is low for 20 to 100 ps. VREF jumps from its preset 0.4665 V to 0.64 V and comes back to 0.4712 V at 2.9 ns, 4.7 mV high, and recovers only slowly after that (a 3 ns run of the tt deck from the preset of code 30, band 1, VREF and the selects recorded). With the pulse moved to 1 to 2 ps VREF was 1.9 mV high at 2.9 ns. The probes drive the selects from DC sources and see no such step.

Logic outputs at their reset values from the first time point
   XSPICE starts every digital node at 0, and with ``uic`` neither d_cosim nor the XSPICE gates post a value before the first time point, so a plain bridge starts every output at 0 V and ramps it from there. The deck now asks the compiled logic for its outputs under reset (``build.reset_values``, a short Icarus run of the same sources and presets), ORs each output that resets to 1 with a power-on signal that falls at 40 ps, and drives every port through a fast bridge and an RC of 7.3 ps (a 16 ps 10 to 90% edge, as the 20 ps ramp before) whose capacitor starts at the reset value (``cosim.logic_lines``). A 1 ns run of the tt deck from the preset of band 1, code 28 then ended with VREF at 463.2 mV and VREG at 455.9 mV, against 471.2 and 464.0 mV with the plain bridges and 464.4 and 456.8 mV with a full operating point instead of ``uic``, which would be the reference but does not converge at ff. A DC operating point of the whole deck was tried first: source stepping converged at tt after gmin stepping failed, but every method, the transient operating point included, failed at ff.

   In the tt loop run the transistor and model trajectories now agree within 0.2 ps from the release until the error crosses the null (-4.76/-4.78 ps at the first update, 0.14/-0.06 ps at the ninth), and the run started 15 codes from its lock, as the probe predicted, against 16 with the error of the plain bridges. The transistor loop then makes one more 2-LSB step than the model before its first reversal, so the trajectories part by 1.1 ps at the tenth update, and model_error_pct came out at 27.4% (``HABQDLL_CORNER=tt python3 benches/loop.py`` on the working tree; the initial error is now -4.08 ps against -6.04 ps before, which raises the percentage for the same difference). At ff the same change gave 18.8% (met), but the run ended with a settled tap error of -0.74 ps and a static error of 2.20 ps, over the 2 ps row: at a fixed code VREG rose by about 0.2 mV an update after the lock (449.7 to 451.4 mV over eight updates), against 0.12 mV an update in the CI run of commit bff128c, and the loop, which steps once in eight updates, trailed it. The drift is there with either start; the plain bridges' VREF step at the start decays the other way and hid part of it. Its likely cause is the preset, whose regulator operating point carried the line as a fixed tt resistor at every corner (since replaced, Per-corner preset and stationary ends). The held outputs stay an option of the bench (``HABQDLL_LOOP_OUTPUTS=reset``) until the preset is the steady state at every corner, and the loop keeps the plain bridges. This is the third recorded attempt on model_agreement, after the model as fitted and the model moved onto two probes.

Cold start at ff at 4 ps
   The cold-start bench's 4 ps step was compared with 2 ps at tt and ss only. In the CI run of commit d0b9f64 it stopped at ff, -40 C with "timestep too small" at CKIN_P, the input node behind the 50 ohm source that also stops the band bench at 3 and 4 ps. The ff corner keeps 2 ps (coldstart_ok = 1, CKDIV edges 16 cycles apart with VREG at 0 V, 196 s of CPU, ``HABQDLL_CORNER=ff python3 benches/coldstart.py``).

Compiled logic not found in a clone with a capital letter in its path
   The first clean-clone CI run of this revision, in a folder whose name held a capital letter, ran the tt loop deck without its logic: ngspice lowercases the arguments of the d_cosim model, so the absolute path of the compiled logic pointed at a folder that did not exist. ngspice printed "Unable to open input file" and warnings of mismatched port counts, and went on with the logic's outputs at their start levels, and the bench failed later on a missing lock window instead of on the load. The logic is now named relative to the run folder, a path that would change under lowercasing is refused when the deck is written, and both ngspice messages fail a run.

Run cost of the loop bench
   .. list-table::
      :header-rows: 1

      * - Part (s of CPU)
        - tt
        - ss
        - ff
      * - model fit
        - 170
        - 150
        - 218
      * - probe
        - 20
        - 20
        - 28
      * - detector mismatch run
        - 383
        - 408
        - 407
      * - loop run
        - 929 (165 ns)
        - 1056 (226 ns, ripple included)
        - 1197 (175 ns, 3 ps step)
      * - total
        - 1505
        - 1638
        - 1853

   Every corner of the loop bench is above the 25 minutes allowed a bench at one corner, and the bench takes about 83 minutes of the 180 allowed for the sum. In the CI run of commit bff128c every bench and corner summed 207.7 minutes (loop 83.5, band 32.1, spacing 27.8, model 18.0, comparator 8.1, duty 6.9, pi 6.7, coldstart 6.7, faults about 6, psrr 5.8, rx 3.7, logic bench 2.4), on a machine running up to 12 processes on 8 cores. The largest parts still open to a cut are the input node that keeps band (and the cold start at ff) at 2 ps, the ff loop run's 3 ps step under d_cosim, and the detector mismatch run's seed and comparator decks (about 400 s a corner).

Sequencer
---------

Sequencer in the logic
   The logic now holds the whole sequencer (rtl/sequencer.sv), with the successive search (rtl/search.sv) and the majority vote (rtl/vote.sv) as modules of their own. The integrator is kept and gains FIRST_STEP, the step size before the first reversal (1 by default, 2 in the top). The trims (TRIM, OFFSET, HTRIM, DTRIM) are held in the sequencer, and the register block only decodes their port writes. doc/logic.rst is the reference for states, registers and arithmetic. The transistor loop's preset starts in acquire with the offset, swap, half-line and duty trims skipped. benches/loop.py keeps its present call, which now selects that start because the regulator is preset on::

      vvp = rtlbuild.build(folder / "rtl", found["preset"], found["band"], preset_regulator=1, trim=trim,
                           htrim=HTRIM, dtrim=DTRIM, window=WINDOW)

   ``start="acquire"`` selects the same start explicitly, and ``start="cold"`` selects the whole cold start. From that preset the logic leaves reset in acquire at the preset code and band, with LDO_EN high and the trims and lock window from their presets. It then runs the harmonic check (10 updates, with the integrator running) and track, and LOCK rises when the window closes. doc/logic.rst gives the preset.

One-cycle trim glitches at state changes
   In the first version the sequencer wrote its results into the register block one edge after it left a search state, and the search module loaded its first trial one edge after its start. For one update the TRIM pin showed the old register value (64 instead of 54 on entering band search, 54 instead of 48 after the swap trim), and HTRIM and DTRIM showed a stale trial code (2 and 19) on the first update of their searches. The sequencer now holds the trims and writes a result on the same edge as the state change. The search shows its first trial while its start is in flight. In the same way the band changed one update before the DAC code, because the integrator's load is registered, and band 1 showed code 6 (band 0's slow guard) for one update of the band search. The DAC pin now shows a code that the sequencer loads on the edge that changes the band. Seen in the Icarus harness trace of the cold-start case of tests/test_rtl.py.

Reacquire read the previous tracking flag
   The integrator's load is registered. On the first update of a reacquire the integrator's tracking flag is still high from the acquire before, and the sequencer would leave acquire at once. The acquire exit now waits until no load is in flight.

Harmonic escape that loops
   A harness case with band 1 too fast at every code and band 2 locking only on a harmonic (null 70.2, S45 = S135 = 1) went round forever. The harmonic check sent the code to band 1 at code 121, the code ran to 0, the hand-over returned it to band 2 at code 121, and band 2 passed acquire and its trims again (four failed checks in 3600 updates, no ERROR). After a failed harmonic check, a hand-over toward the slower band now raises ERROR. The flag clears on a passed check or a band search. Test: test_harmonic_escape_that_leaves_the_faster_band_raises_error.

Acquire time-out that could not fire
   With 1-LSB steps over 128 codes, fewer than 4 reversals in 512 updates need a run of more than 127 updates, which ends at a range end. There a hand-over (8 outward updates, 16 since the logic bench's range-end cases) or pinning (32) fires first. If a hand-over reset the update count, the time-out could never fire. A hand-over inside acquire now keeps the count, so two bands that hand the code back and forth across a gap end in the time-out. The restart returns to the code and band at which acquire began. In the harness (bands 1 and 2 with a gap, preset acquire at code 30 in band 1) the restart came on update 512 and ERROR on update 1024.

Regulator wait one cycle short
   The first wait counter left regulator up after 2047 cycles of LDO_EN. The exit compare now counts 2048, and the offset trim starts on the 2049th edge after the reset release. WAIT is in units of 16 cycles (reset 128). That frees address 0x9 for STATE, and address 0xF holds OFFSET.

Comparator noise in acquire
   A harness run with one decision in ten flipped at random at every distance from the threshold ended acquire at code 86, 26 codes above the null. The four reversals came from the flips. The swap trim then ran off the lock point and set TRIM to 77 instead of 48. Acquire counts single decisions, with no majority. The harness noise is now confined to ±3 trim codes around the threshold (15% flips), where every search still lands on its code. A comparator that errs far from its threshold would still end acquire early. That is a limitation of the 4-reversal exit and is not tested further.

Settling of the votes
   Counted from the first decision evaluated after a change, the votes ignore 1 decision after a new TRIM trial, 3 after a new HTRIM or DTRIM trial, 8 after a change of detector mode and 17 after a new DAC code or band. A harness case with every decision one update late lands on the same codes (test_decisions_one_update_late_keep_the_codes). With two updates of delay the codes still held, and with three updates HTRIM came out 18 instead of 19 (Icarus harness, logic alone).

Lock time with the duty trim
   In the Icarus harness (logic alone, behavioural detector, null in band 1, default window 64) the cold start took 755 updates from the end of the offset trim to LOCK. That is 3.8 µs at 3.2 GHz and 4.8 µs at 2.5 GHz, and each further band rejected adds up to 52 updates. The duty trim alone takes 334 updates, of which 268 are its two 7-bit TRIM searches at 16 decisions a bit. The Architecture, Budgets row allowed 1.4 µs for all trims at 2.5 GHz. If the specification's lock time is counted from the end of the offset trim, the sequence as specified misses 4 µs at 2.5 GHz. If it is counted from the end of the duty trim, it takes 71 updates (0.45 µs at 2.5 GHz). The model's lock-time row must state which reading it uses.

Harness tool limits
   Icarus 13 refuses $value$plusargs into an element of a real array ("second argument must be a variable"), so the harness keeps one real per band. signoff validate refuses ``no_corners = true`` ("bench[].no_corners must be a string"), so the entry gives the reason as a string.

Reset test
   ``HABQDLL_CORNER=tt python3 benches/reset.py`` (Icarus, logic alone, seed 4711, 8000 CKDIV cycles for each of the cold-start and loop-preset builds) printed ``unknown_outputs = 0``, ``reset_cases = 18`` and ``cpu_total_s`` of 5.5 to 8.9 s over three runs on a shared machine. The cold-start build visited every state but swap trim, and the loop-preset build visited band search, acquire, swap trim, harmonic check, track and bypass. The first planted-unknown test forced LOCK to X and ERROR to Z. It counted REG_RDATA bits as well, because STATUS reads both back. The planted bits are now TMODE (X) and DM (Z), which no register reads back, and the test expects exactly those two. A copy of regs.sv without the reset of PI_CODE shows PI, PA to PBB, W and WB as unknown.

Checks run
   ``make rtl``: Verilator 5.046 lint -Wall with no warning and no waiver, and the Icarus build. ``python3 -m pytest -q tests/test_rtl.py tests/test_reset.py``: 68 passed. tests/test_controls.py, test_cosim.py, test_cosim_check.py and test_loop.py: 36 passed. Yosys (read_slang, synth) maps the top to 247 flops and 2303 generic cells with no latch. In an ngspice and Icarus d_cosim run with the loop preset (logic alone, CMP a square wave of 8 updates, no transistors), the code moved in 2-LSB steps and LOCK rose about 250 ns after the start.

Open items outside the logic's files
   benches/cosim_check.py builds a cold start and expects the old behaviour: LDO_EN after 4 cycles, 1-LSB acquire from code 121, and LOCK at the close of the window. It must build with ``preset_regulator=1``, take 2-LSB steps until the first reversal in its reference, drop its LDO_EN start check, and expect LOCK only after the 10-update harmonic check. tests/cases/tb_logic.sv tests the top before the sequencer. tests/test_rtl.py no longer uses it, so it can be deleted. The transistor loop run (benches/loop.py, MAX_UPDATES = 48) was not rerun with the sequencer. The 2-LSB first steps can overshoot by about 6 codes in a loop with 3 updates of delay.


Logic bench around the loop model
---------------------------------

The logic bench runs the RTL top (rtl/habqdll_logic.sv with its modules, default presets, so a cold start) under Verilator 5.046 through cocotb 2.1 and closes the loop around the plant of habqdll/model.py. The testbench lives in rtl/tb/: closed_loop.py adapts the pins to the plant and records both sides, loop_cases.py holds the cases, and runner.py builds and runs them with the cocotb runner (two make jobs, Verilator's default compiler flags). benches/rtl.py is the ``rtl`` bench. It runs in build/runs/CORNER_TEMP/rtl (or $SIGNOFF_DIR/rtl), reads cocotb's results.xml and prints ``passed``, ``failed`` and ``cases``, with the figures that the cases recorded. Every failing case is listed on stderr as a listed miss. A failing case is a figure, so the bench then still exits 0. A missing parameter file, a failed build, a simulator that exits with an error, a missing or garbled results file or a results file with no case make it exit 1 without figures.

The plant takes its parameters from habqdll/params/tt.json, the committed tt fit of benches/model.py (before this round from tests/cases/model_params_tt.json, Repairs of the second cut). HABQDLL_MODEL_PARAMS can name another file, and the bench prints the file it used on stderr. The Python random seed is 1 and every plant uses seed 11.

Closing the loop
^^^^^^^^^^^^^^^^

One plant update covers one CKDIV period. On each falling CKDIV edge the outputs of the last rising edge go to ``Plant.update``, and its CMP, S45 and S135 are driven at once, so the next rising edge samples them, as the comparator's latch holds its decision from the falling edge. The register port is parked at STATE (0x9), which is read back on every update. Register writes and reads are made between the falling and the rising edge.

.. list-table::
   :header-rows: 1

   * - Plant key
     - From the logic
   * - code
     - DAC
   * - band
     - BT, thermometer (000, 001, 011, 111 for bands 0 to 3); any other value fails the case
   * - ldo_en, trim, htrim, dtrim
     - LDO_EN, TRIM, HTRIM, DTRIM pins
   * - mode
     - LS, RS, DM and TMODE decoded back to modes 0 to 6 of rtl/detect_decode.sv; any other combination fails the case

Expected values come from the plant itself. A probe is a fresh plant preset at a code and band, with the case's disturbances and no comparator noise, run for a few updates at one set of logic outputs. A 7-bit TRIM search must end at the highest code whose threshold the settled level does not exceed (``Plant.threshold``). HTRIM and DTRIM predictions probe every code of the 5-bit trim. The null code of a trim is where the probed normal-mode level crosses that trim's threshold. A frequency step and a moved null are made by replacing the plant with one preset at the code and band in use, because the plant has no frequency or delay step of its own.

Cases
^^^^^

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Passes when
   * - cold_start
     - 3.2 GHz, reset
     - states run regulator up (2048 updates), offset trim, band search, acquire, swap trim, acquire, half-line and duty trims, acquire, harmonic check, track; band search accepts the plant's band; OFFSET, TRIM, HTRIM and DTRIM each within one code of the plant; LOCK with the code within 2 LSB of the null of the final TRIM
   * - harmonic_escape_from_the_longest_delay
     - 3.2 GHz, one period of extra delay on band 3, bypass at band 3 code 0 and released
     - band 3 locks on the harmonic and its check reads S45 = S135 = 1; the next update acquires in band 2 from code 121; LOCK in band 2 within 2 LSB of its null
   * - hold_off_the_null
     - LOCK in band 1, hold set, null moved to 1 LSB above the held code
     - over 2000 updates more than 99% of decisions read late, LOCK stays high, code, band and state (track) do not move; LOCK at the moved null after hold is cleared
   * - bypass_entry_and_exit
     - bypass at code 100 band 2, then at the null plus 20 in band 1
     - DAC and band follow BYPASS_CODE and BAND for 32 updates each, LOCK low; on release acquire starts within 2 LSB of the bypass code and runs acquire, harmonic check, track (no calibration); LOCK within 2 LSB of the null
   * - relock_after_a_frequency_step
     - LOCK at 3.2 GHz in band 1, then 3.35 GHz
     - LOCK falls while the code is within 4 LSB of the code at the step, relocks in track (no band search or acquire) within 2 LSB of the new null
   * - below_range_exhausts_band_search
     - 2.0 GHz, reset
     - bands 0 to 3 searched in turn; ERROR in band search, band 3; no acquire, no LOCK
   * - input_at_4p2ghz_raises_error
     - 4.2 GHz, reset
     - ERROR in band search, band 0 at code 121; no acquire, no LOCK
   * - input_above_the_line_raises_error
     - 5.5 GHz (band 0 late at code 121), reset
     - as the 4.2 GHz case
   * - null_near_a_range_end (12 cases)
     - null at code 0.5, 1.5 or 126.5 of each band, by the input frequency and an extra delay of about 2.5 ps (the timing offset of the detector); bypass at the nearest code and released
     - null placed within 0.2 code of its target; LOCK, then 20,000 updates with LOCK high, band and state unchanged
   * - vdd_step_in_lock (+35 and -35 mV)
     - LOCK in band 1 at 3.2 GHz, VDD step at update 1500
     - LOCK high from its rise to 3000 updates after the step; the tap excursion is recorded
   * - dither_at_4ghz
     - 4.0 GHz, reset
     - LOCK, then 200 updates with LOCK high and every code within 2 LSB of the median; the spread is recorded
   * - swap_trim_on_a_timing_offset (+4 and -4 ps)
     - 3.2 GHz, timing offset of the mixer path set, reset
     - LOCK; swap flip on the side of the offset trim that the sign of the offset gives; the normal-mode level at 90 degrees within one trim step of the final TRIM's threshold
   * - swap_trim_that_cannot_succeed
     - 3.2 GHz, 15 ps timing offset, reset
     - ERROR in the swap trim, no LOCK

Results
^^^^^^^

Run: ``HABQDLL_CORNER=tt python3 benches/rtl.py`` on the RTL as it stands, with tests/cases/model_params_tt.json. All figures come from the model around the RTL. It printed ``passed = 24``, ``failed = 2``, ``cases = 26`` and ``cpu_total_s = 118.0`` (the Verilator build included). An earlier run with the same parameters from build/runs/tt_25/model gave the same figures in 149.8 s of CPU on a busier machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cold_start_lock_updates (end of offset trim to LOCK, window 64)
     - 791 (3.96 us at 3.2 GHz)
   * - dither_spread_lsb (200 updates in lock, 4 GHz, band 0)
     - 1 (codes 27 and 28)
   * - vdd_step_plus_excursion_ps, vdd_step_minus_excursion_ps
     - 0.329, 0.404
   * - swap_null_steps_plus_4ps, swap_null_steps_minus_4ps
     - +1.37, +0.63

The cold start landed OFFSET 64 (plant 64), TRIM 55 (plant 55, swap flip 83 against 82), HTRIM 16 (16), duty reference 63 (63) and DTRIM 18 (18), and locked in band 1 at code 13 with the null at 13.06. The harmonic escape locked band 3 on the harmonic at code 104 and then band 2 at code 54 (null 53.44). The relock moved the code from 6 to 18, with LOCK low after 32 updates and high again after 105. The VDD steps moved the code by at most 2 LSB. The nulls near the range ends needed inputs of 2.10 to 5.22 GHz at tt, because the line's bands reach beyond the specified range. Every one of them held LOCK for 20,000 updates, with the code dithering between the two codes about the null.

Listed misses
^^^^^^^^^^^^^

input_at_4p2ghz_raises_error
   Band search accepted band 0 and the loop locked at code 43. In the model at tt band 0 gives 48.05 ps at code 121 against a quarter period of 59.5 ps at 4.2 GHz, so the tap is early at the fast guard and the logic is right to accept. The line reaches about 5.2 GHz in band 0 at tt. The above-range path of the logic works (input_above_the_line_raises_error at 5.5 GHz). This is not an RTL bug. The Design review, DR6 expectation of ERROR at 4.2 GHz holds only for a band 0 whose fastest delay lies above a quarter period at 4.2 GHz.

swap_trim_on_a_timing_offset/timing=plus_4ps
   The normal null ended 1.37 trim steps from 90 degrees (TRIM 48, where 46.63 puts it at 90 degrees). The swap search ran with the line held at code 42 while the null of the offset trim lay at 41.07, which moves the swap flip to 96.95 and the arithmetic's result to 47.52 (0.89 steps). The search then returned 97 and the half of 33 was truncated to 16 (0.48 steps more). The -4 ps case ended 0.63 steps off. The RTL follows its documented arithmetic (Logic, Calibration arithmetic), so this is a limitation of that arithmetic rather than an implementation slip. The held code is one of the two dither codes, up to one code (about 0.9 trim codes of swap flip) from the null, and the truncation of the half adds up to half a code in the same direction for a positive offset. Searching the flip at both dither codes, or rounding the half to nearest with the search's half-code bias taken out, would bring it within one step.

Logic fault
^^^^^^^^^^^

tests/faults/logic_band_accept.patch inverts the sense of the slow-guard vote in band search, so that a band that reads early at both guards is accepted. On a copy of the tree in /tmp with the patch applied, ``HABQDLL_CORNER=tt python3 benches/rtl.py`` printed ``passed = 21``, ``failed = 5``. cold_start fails (band search accepted band 0, and the loop reached band 1 only by a hand-over), below_range_exhausts_band_search fails (acquired in band 0, no ERROR), and dither_at_4ghz fails (band 0 passed over, no LOCK), beside the two misses above. The case that catches it on its own is below_range_exhausts_band_search.

The d_cosim port check
^^^^^^^^^^^^^^^^^^^^^^

benches/cosim_check.py now builds the transistor loop's preset (preset_regulator=1, so the sequencer starts in acquire with the calibration steps skipped). Its reference takes 2-LSB steps until the first reversal, enters track 10 updates after acquire ends, and shows LOCK only from then on. LDO_EN is checked as a static pin. The decision pattern keeps every run at a range end below 8 updates, and the reference refuses one that reaches the hand-over count (8 then, 16 now), because a hand-over or the pinned rule would then move the code. ``HABQDLL_CORNER=tt python3 benches/cosim_check.py`` (Icarus in ngspice's d_cosim, logic alone) printed ``updates = 110``, ``mismatches = 0``, ``cosim_ok = 1``, ``cpu_total_s = 8.5``.

Problems met
^^^^^^^^^^^^

Parameter file fields
   The model's Params gained line_frequency_hz and line_period_vreg while the bench was written, and an older parameter file stopped loading. The runner loads the file before it builds, so such a file stops the bench with a ModelError instead of failing every case.

Parametrised case names
   A (value, name) tuple in ``cocotb.parametrize`` reached the case as a tuple and every null case failed with a TypeError. The cases use ``cocotb.Param``. The runner selects cases by a regular expression (``--cases``), because the runner's test names do not match parametrised cases.

Bypass release one edge late
   The first update after CONTROL was cleared still read bypass. The write reaches the register on one edge and the sequencer on the next, so the case skips that one update.

Lock window of the relock case
   The first check bounded the code to 2 LSB of the code at the frequency step while LOCK was high and failed. The integrator's anchor moves at every close of the window, so the code can sit 2 LSB from a code that is itself 2 LSB from the anchor. The bound is 4 LSB, still well inside the 12-code move.

Hold taken one edge early
   The held code was read on the update that wrote CONTROL, before hold reached the integrator. It is now read two updates later.

Fault missed by the cold start
   With the band-search fault the cold start first passed, because a hand-over carried the loop from band 0 to band 1. The cold start now also checks the band that band search accepts.

Tests
^^^^^

``python3 -m pytest -q tests/test_rtl_bench.py tests/test_cosim_check.py``: 41 passed. tests/test_rtl_bench.py reads committed results files (tests/cases/rtl_results_pass.xml, rtl_results_fail.xml with a failure, an error and a skip, all three counted as failed, rtl_results_garbled.xml and rtl_results_empty.xml, which must fail), a missing results file, a case without a name, a case listed twice, foreign XML and garbled figures. It runs the bench's main with the run replaced, to check the printout, the listed misses, and a non-zero exit on missing results or a simulator exit. It also checks the pin decoders, the swap and mean arithmetic and the search end point against known answers.


Logic layout
------------

The logic (top habqdll_logic, every module in rtl/) goes through the stock OpenROAD flow of the asap7 platform in $FLOW_HOME (/opt/orfs/flow by default) with the design configuration flow/config.mk. flow/run.py is the ``flow`` bench and the ``make flow`` target. It empties build/flow, runs the flow's ``finish`` target there with WORK_HOME pointing into build/flow, and then times the routed layout again in one OpenROAD session a corner. ``python3 flow/run.py --reports`` repeats only the timing, power and area reports on the layout already in build/flow. Yosys reads the sources through read_slang.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - synthesis corner
     - CORNER = WC
   * - repair corners
     - CORNERS = slow fast, SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES), FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
   * - margins
     - HOLD_SLACK_MARGIN = 20 ps, SETUP_SLACK_MARGIN = 0
   * - floorplan
     - CORE_UTILIZATION = 30%, aspect ratio 1, CORE_MARGIN = 2 um, PLACE_DENSITY = 0.40
   * - threads
     - NUM_CORES = 2, and two threads in the report sessions
   * - timing repair
     - SKIP_CTS_REPAIR_TIMING = 1, then flow/post_cts.tcl reads the SDC again with the tree built, repairs setup and hold and legalises

The port budgets in flow/constraint.sdc count from the mean clock arrival at the registers (``at_mean_arrival`` of the sign-off install's sdc.tcl). Before the tree they count from the clock port, so the SDC is read again once the tree is built. The SDC is in ps and fF.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - CKDIV
     - 4000 ps (the 4 GHz input divided by 16), uncertainty 100 ps setup and 20 ps hold, 30 ps transition
     - highest input frequency of the specification
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
     - the specification's 5% derate
   * - REG_ADDR, REG_WDATA, REG_WE, RST_N
     - input delay 0 to 30% of the period
     - assumed driven by a host register on CKDIV, with the reset released by such a register
   * - CMP
     - input delay 0 to 50% of the period plus 400 ps
     - the comparator decides on the falling edge, and its slowest resolve in the comparator bench is 271 ps at ss for a 1 mV overdrive
   * - S45, S135
     - input delay 0, no hold check
     - flops clocked by tap L into two-flop synchronisers
   * - every control output
     - output delay 0 to 40% of the period
     - the analog blocks take each control within the cycle
   * - REG_RDATA
     - output delay 0 to 10% of the period
     - assumed taken by a host flop beside the logic
   * - drivers and loads
     - BUFx2_ASAP7_75t_R on every input, 4 fF on every output
     - assumed, a few switch gates and their wire

The register read is combinational from REG_ADDR, and STATUS carries CMP straight from the comparator's latch. In the first run, with 40% of the period on REG_RDATA and CMP 800 ps after the falling edge, the path from CMP to REG_RDATA failed setup by 776 ps at the slow corner, because CMP arrives only after the falling edge. The read is therefore budgeted apart. A host that needs more of the cycle must register the read, or the CMP bit of STATUS must pass a flop in the logic.

Figures
^^^^^^^

Every slack is the worse of setup and hold (recovery and removal included) in a session that loads one corner's Liberty, the routed SPEF of OpenRCX and flow/constraint.sdc afresh. The script stops with an error when check_setup reports an unclocked register, an unconstrained endpoint or a combinational loop, or when any step or report is missing or does not parse. ``violations`` is the detailed router's DRC count plus the nets that break the antenna rule after routing, both read from the route log and checked against the router's DRC report. Power comes from the routed netlist at the typical corner (TC_NLDM_LIB_FILES) with CKDIV at 200 MHz (3.2 GHz input), every input toggling 0.2 times a cycle and OpenSTA propagating that activity through the logic. Area and cell count cover the logic's standard cells with the tie cells, not taps or fillers.

Run: ``make flow`` (python3 flow/run.py) on branch speed-flow over commit ca74341 (not in the history, see Run cost of the CI run), with the settings above, on a machine with 8 cores that ran two other flow runs and the jobs of two other users. All figures come from the routed layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - slack_slow_ns (hold, RST_N to control.wait_count[4])
     - 0.0618
   * - slack_fast_ns (hold, RST_N to control.wait_count[4])
     - 0.0187
   * - setup slack at slow (RST_N to control.trim_search.decisions.done)
     - 0.082 ns
   * - setup slack at fast
     - 0.813 ns
   * - violations
     - 0
   * - power_mw (typical, 200 MHz)
     - 0.329
   * - area_um2
     - 336.74 (core 1023.7 um2)
   * - cells
     - 2938
   * - cpu_total_s
     - 1766 (18.0 minutes of wall time), of which 1247 s detailed routing (5_2_route)

With the logic's 0.329 mW and the loop bench's 3.446 mW at tt (clean-clone CI run of commit 0d9739b), the goal power_total_mw reads 3.78 mW against 6 mW.

The platform's KLayout DRC deck (the flow's ``make drc``) is not part of the figure. A trial on an earlier layout of this logic had reached line 187 of its 561 after about 4 minutes and was stopped to keep the bench short. The flow's ``make lvs`` fails as installed and is not run either.

Run time
^^^^^^^^

Detailed routing takes most of the flow's time. Its 0th and 1st passes cover the whole die and cost about 4 minutes of CPU each, almost regardless of the violation count. When a few violations survive the guide-tile passes, the router adds a stubborn-tiles pass, which took 4 to 14 minutes of CPU here and up to 3 GB. Pin access runs twice (in 5_1_grt and again in 5_2_route) and costs 1.5 to 2 minutes each time. The flow is deterministic. The 35% floorplan routed here wrote the same 5_2_route.odb (by its sha1 in the log) as the last CI run, and the 30% floorplan wrote the same one with one thread and with two. CPU time depends on the machine's load, because the same layout took 1844 s of routing CPU in the CI run (8 jobs on 8 cores) and 1675 s here.

The settings were compared in runs of ``python3 flow/run.py`` over commit ca74341 on the machine of the figures above, three runs at a time:

.. list-table::
   :header-rows: 1

   * - Floorplan, threads
     - Violations after pass 0, 1, 2
     - Routing CPU
     - Flow CPU, wall
   * - 35%, 0.45, one thread
     - 613, 43, 39 (stubborn-tiles pass of 846 s)
     - 1675 s
     - 2124 s, 36.0 min
   * - 30%, 0.40, one thread
     - 657, 58, 22 (stubborn-tiles pass of 278 s)
     - 1072 s
     - 1546 s, 26.4 min
   * - 30%, 0.40, two threads
     - 657, 58, 22 (stubborn-tiles pass of 257 s)
     - 1247 s
     - 1766 s, 18.0 min

The 35% floorplan gave slack 0.0572 ns at slow and 0.0196 ns at fast, no violation, 0.326 mW, 335.56 um2 and 2919 cells. The 30% floorplan gave the figures of the Figures table with one thread and with two. Its gain comes from a shorter stubborn-tiles pass (one violation left instead of eight), not from fewer violations in pass 0. Two threads cost about 14% more CPU than one and cut the wall time by a third, which counts most when the flow runs alone at the end of CI. Four threads were not measured, because the trial machine allowed three cores for these runs.

Rejected settings:

* CORE_UTILIZATION = 25 with PLACE_DENSITY = 0.35 left 662 violations after pass 0, against 613 at 35% and 657 at 30%, and its pass 0 took 4.8 minutes of CPU with one thread. A later run with two threads, beside one other flow run, passed every row (0.0631 and 0.0186 ns, 0.331 mW, 336.78 um2, 2936 cells) in 1562 s of CPU and 15.8 minutes, 1074 s of it routing, after violations of 662, 47 and 44 and a stubborn-tiles pass of 179 s. It is not adopted because it was run once, under a lighter load than the 30% runs, and its gain comes again from the stubborn-tiles pass.
* CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 on the 35% floorplan cut pin access to 27 s but left 552 and then 48 violations after passes 0 and 1, which took 12.9 minutes of CPU together.
* Routing on M2 to M5 instead of M7 took as long as M2 to M7 in an earlier trial.

Layout fault
^^^^^^^^^^^^

tests/faults/flow.patch writes the register read's output budget in percent (``set read_pct 10``) where the SDC takes a fraction of the period. On a copy of the tree over commit ca74341 with the settings above and the patch applied, ``python3 flow/run.py`` with one thread printed ``slack_slow_ns = -38.7423`` and ``slack_fast_ns = -38.6144`` (1449 s of CPU, 24.2 minutes of wall time, 999 s of it detailed routing, beside two other flow runs), so the fault fails the row logic_slack_slow.

Tests
^^^^^

tests/test_flow.py reads report excerpts in tests/cases/flow_*: worst slack from ``report_worst_slack`` with setup or hold the worse one in either order, the route log's last violation count and last antenna check against the DRC report, the Total row of ``report_power`` and the cell report. A garbled number, a missing line or report, an unfinished route, a DRC report that disagrees with the log, a power table in another unit or a row that does not add up must fail.


``make flow-drc`` runs the flow and then the platform's KLayout DRC deck (asap7.lydrc, through the flow's own ``drc`` target) on the final GDS, and prints ``drc_violations``, the count of items in its report database. It is not part of the flow bench, because the deck takes longer than the flow. At commit f1f9808 (logic with the hand-over after 16 outward decisions and acquire from the slow guard) the flow gave slack 0.0684 ns at slow and 0.0217 ns at fast, no router violation, 0.334 mW, 338.11 µm² and 2948 cells, and the deck found 146 items (1417 s of CPU for both): M4.S.5 44, M1.S.6 20, V1.S.4 10, V0.S.1 4, M4.S.3 2, M1.S.4-5 1, six via enclosure items on V2 to V5, twelve LIG, SDT and GATE items, which lie on layers that only the cells draw, and 47 items under an unnamed category. The detailed router counts none of them, so the router's rules and the deck differ. They are not yet analysed, and signoff/pending lists the layout as not DRC clean (logic_layout_drc).

Loop model
----------

The loop model (``habqdll/model.py``) is a sampled model of the analog loop, stepped once per input cycle and read by the logic once per CKDIV update. The model bench (``benches/model.py``, bench ``model``) measures the blocks at its corner with short transistor-level runs, fits the model and prints its figures. Every figure in this section comes from the model fitted at the corner named, unless it says schematic.

Plant
^^^^^

Within an update the plant holds the logic's outputs and advances sixteen input cycles. Each cycle computes, in order:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - string top
     - first-order lag (reference_tau_s) towards 1 + reference_vdd_gain x dVDD while LDO_EN is high, towards 0 otherwise
   * - VREF
     - vref_v[code] x string top
   * - VREG
     - second order (regulator_wn_rad_s, regulator_zeta) towards VREF + drop(band, VREF, f), plus the direct VDD path: ripple gain x dVDD less (ripple gain - regulator_vdd_dc) x dVDD lagged by 1/(zeta wn)
   * - L to P2 delay
     - c0 + c1 x + c2 x^2 with x = VREG - 0.48 V per band (line_s), plus slope(VREG) x (T - T_band), plus any disturbance
   * - mixer output
     - G (T/4 - \|fold(delay - e)\|), folded every period and clipped, so that 90 degrees is the stable null and 270 degrees the unstable one; G scales with VREG and the input frequency
   * - filter
     - two real poles (filter_taus_s)

The comparator decides on the CKDIV falling edge, after eight cycles, so the logic's sample on the next rising edge sees a code that has acted for half an update. It reads 1 when the filter output plus its offset and Gaussian noise (seeded) exceeds the threshold of the trim code, which falls by trim_step_v a code. The modes follow rtl/detect_decode.sv:

.. list-table::
   :header-rows: 1

   * - Mode
     - Filter input
   * - 0 normal
     - G (T/4 - \|delay - e\|)
   * - 1 swap
     - G (T/4 - \|delay + e\|)
   * - 2 half-line
     - the same as normal with P2 to P4 (delay + half-line error + HTRIM step x (HTRIM - 16)) in place of the delay
   * - 3 duty L
     - S d + b, with d = duty error + DTRIM step x (DTRIM - 16)
   * - 4 duty P4/P0
     - -S (d + line duty drift) + b
   * - 5 offset, 6 offset swap
     - +feedthrough and -feedthrough

The sampler reads P1 and P3 on L's rising edge from the same delay (P1 at half the L to P2 delay, P3 half of P2 to P4 after P2), so it gives 0/0 at lock and 1/1 with the line one period late.

Logic in Python
^^^^^^^^^^^^^^^

``model.Logic`` follows the sequencer's rules as a generator that yields the outputs once per rising edge: regulator-up wait, offset trim (7-bit searches in modes 5 and 6, majority of 16 decisions a bit, mean of both codes), band search (majority of 8 at codes 121 and 6, band 0 first), acquire (2 codes an update until the first reversal, then 1, exit after four reversals), swap trim (V0 - (Vs - V0)/2) followed by a reacquire, half-line trim (5 bits, majority of 8), duty trim (TRIM searched in modes 3 and 4 and set to their mean, DTRIM searched in mode 3, TRIM restored) followed by a reacquire, the harmonic check only when asked, and track (a step after STEP equal decisions, every update after SLEW, LOCK after the lock window, hand-over at a range end after 16 outward decisions, relock from the preset after 32 outward decisions at a range end with no neighbouring band, in acquire as in track). A search that ends at a range end raises ERROR. The RTL is the reference, and the cocotb bench drives ``model.Plant`` with the RTL in place of this class (its interface is given in habqdll/model.py).

Parameters
^^^^^^^^^^

Model bench, ``HABQDLL_CORNER=<corner> python3 benches/model.py``, schematic block runs. The lock point is the model's at 3.2 GHz. This table is the second cut's fit; the rows marked design notes or assumed are now measured at the corner (Repairs of the second cut, Model parameters at the corner).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Source
   * - DAC range (mV), LSB (mV)
     - 440.1 to 552.2, 0.882
     - 440.0 to 551.7, 0.880
     - 437.2 to 548.4, 0.876
     - DC sweep of the DAC alone
   * - reference time constant (us)
     - 1.85
     - 3.58
     - 1.14
     - VREF after a 35 mV VDD step, first-order fit
   * - VREF change per VREF per volt of VDD
     - 0.034
     - 0.163
     - 0.025
     - same run
   * - regulator fn (MHz), damping
     - 640, 0.79
     - 759, 1.21
     - 1589, 0.89
     - VREG after a 4-code step at the lock code with the line running at 3.2 GHz as load, period averaged
   * - regulator DC VDD rejection (V/V)
     - 0.0095
     - 0.025
     - 0.0063
     - regulator alone, operating points at VDD +-35 mV
   * - lock band and code at 3.2 GHz, gain (ps a code)
     - 1, 13.9, 0.302
     - 0, 20.1, 0.223
     - 2, 19.6, 0.371
     - line runs, codes 6, 64 and 121 of bands 0 to 2 at 3.2 GHz and band 3 at 2.5 GHz
   * - period slope at the window bottom, top (ps per ps)
     - 0.0030, -0.0007
     - 0.0140, 0.0007
     - -0.0031, 0.0016
     - band 2 code 6 at 2.5 GHz and band 0 code 121 at 4 GHz against the 3.2 GHz curves
   * - detector gain (mV/ps)
     - 7.47
     - 7.10
     - 7.92
     - selector, mixer and filter at the lock VREG, normal and swapped at quadrature and normal at +5 ps
   * - filter time constants (ns)
     - 1.4, 1.5
     - 0.9, 2.8
     - 1.4, 1.5
     - same run, two poles shared by the three records
   * - timing offset e (ps), DC offset (mV)
     - 2.49, -0.14
     - 2.28, +0.70
     - 2.34, +0.06
     - same run, half the difference and the mean of the normal and swapped nulls
   * - half-line error (ps), HTRIM step (ps a code)
     - -0.20, 0.330
     - -0.37, 0.444
     - +0.23, 0.227
     - band 1 code 64 at 3.2 GHz with both trims at 16 and at 24
   * - L's crossing duty error (ps), DTRIM step (ps a code), drift L to P4 (ps)
     - -0.24, 0.296, -1.01
     - -0.18, 0.391, -1.10
     - -0.11, 0.231, -0.91
     - same runs
   * - test-mode feedthrough (mV)
     - -3.08
     - -3.08
     - -3.08
     - design notes, detector bench at tt
   * - trim step (mV)
     - 1.83
     - 2.26
     - 1.48
     - design notes, comparator bench mean step times 1.3 at the filter's common mode
   * - duty gain (mV/ps)
     - 3.58
     - 3.50
     - 3.58
     - design notes, duty bench (tt value at ff)
   * - VREG ripple per VDD ripple at 100 MHz, codes 0, 64, 127
     - 0.018, 0.022, 0.052
     - 0.026, 0.046, 0.148
     - tt values
     - design notes, psrr bench (no ff run)
   * - receiver delay per VDD (ps/mV)
     - 0.0216
     - 0.0216
     - 0.0216
     - design notes, rx bench at ss
   * - comparator noise (mV rms)
     - 0.5
     - 0.5
     - 0.5
     - assumed, because ngspice's transient has no device noise
   * - output path against L to P2
     - 3.5
     - 3.5
     - 3.5
     - estimate from the stages between CK and the interpolator output

The fitted parameters are written to ``model_params.json`` in the bench's run folder. ``model.fit_for_corner(folder)`` in the bench does the measurement and the fit for another bench, and the tt file is committed as ``habqdll/params/tt.json`` (generated by the model bench at tt); tests/cases/model_params_tt.json is an older tt fit kept as a test input.

Figures
^^^^^^^

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lock_time_us (trim end to LOCK, lock window 64)
     - 3.757 (2.5 GHz)
     - 3.622 (2.5 GHz)
     - 3.648 (2.5 GHz)
     - 4 (specification)
   * - tracking_bw_mhz (4 GHz, one-code delay wander)
     - 8.17
     - 7.02
     - 8.43
     - below 10 (specification)
   * - vdd_step_excursion_ps (+-35 mV, 2.5, 3.2 and 4 GHz)
     - 0.43
     - 0.55
     - 0.51
     -
   * - vdd_step_lock
     - 1
     - 0
     - 1
     - 1
   * - model CPU (s)
     - 228
     - 208
     - 293
     -

The lock time is the worst over 2.5, 3.2 and 4 GHz and the frequencies whose lock point lies next to a guard code of a band (eight cases at tt and ss, six at ff), with the logic's own calibrations and 0.5 mV of comparator noise (seed 1). Every case takes 540 to 600 updates after the 224 of the offset trim, so the worst is always 2.5 GHz, where an update is 6.4 ns. At tt, 2.5 GHz, the 587 updates split into band search 64 (four bands), acquires 43, swap search 112, half-line search 40, duty searches 264 and track to LOCK 65 (lock window 64). The two 7-bit TRIM searches of the duty trim at 16 decisions a bit take 1.7 us at 2.5 GHz, and the margin to 4 us is 0.24 us.

The tracking response falls through 0.707 between 7.5 and 8.5 MHz at tt and then stays near 0.6 up to 12 MHz, because a sign-only loop with a step every 8 equal decisions follows a one-code wander by slewing. Its -3 dB point moves by about 0.5 MHz with the seed and the bracket (7.6 to 8.2 MHz over the tt runs made while the bench was built), so the figure carries about that much scatter.

At ss the -35 mV step at 2.5 GHz drops LOCK once (vdd_step_lock = 0), with a tap excursion of only 0.43 ps. The reference moves VREF by 0.163 x 35 mV x 0.45 V, about 2.6 mV or 3 codes, over its 3.6 us time constant, and the regulator's direct path adds about 1 code at once. The code left its window's anchor by 3 codes 42 updates after the step, within one lock window, so LOCK fell and rose again in track. The specification's lock row is not touched, but the design review's DR8 case (LOCK held) misses at ss. A window rule that follows a slow walk (anchor moved on every step rather than at each renewed window), or a reference with less VDD sensitivity at ss, would hold it.

CPU
^^^

Model bench, single-threaded ngspice, on a machine shared with other runs (up to eight processes on eight cores):

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - DAC sweep and reference step
     - 1.2
     - 1.3
     - 1.4
   * - line runs (15 points in four decks, 10 to 14 cycles each)
     - 149
     - 136
     - 211
   * - regulator step under the line
     - 30
     - 27
     - 38
   * - detector front end
     - 23
     - 16
     - 15
   * - model figures (Python)
     - about 25
     - about 28
     - about 27
   * - model_cpu_s
     - 228
     - 208
     - 293
   * - random-jitter estimate (rj_cpu_s)
     - 144
     -
     -

At tt the whole bench took 372.7 s (cpu_total_s), against the 300 s aimed at. The line runs dominate. An earlier tt run of 15 line points, with band 3 at 3.2 GHz and ten cycles, took 111 s with less load on the machine. The ss and ff runs stopped in the jitter estimate (below).

Design failures met
^^^^^^^^^^^^^^^^^^^

Band bench deck fixed to four codes
   The band bench's preset and line decks run the points of ``band.points()`` only (codes 0, 6, 121 and 127), so a line point at code 64 could not be run through them. The model bench writes its own preset and line decks from the band bench's parts (common lines, loads, presets, tap start) for any list of points.

Band 3 at 3.2 GHz at ss
   At ss, 105 C, band 3 at code 6 at 3.2 GHz did not swing fully on P2, P6 and P7 (model bench, schematic), as the band bench found for the slow bands at 4 GHz. Every band is now measured where it runs over its whole range, bands 0 to 2 at 3.2 GHz and band 3 at 2.5 GHz, and the model keeps each band's own measuring frequency. The period term uses band 2 at code 6 at 2.5 GHz and band 0 at code 121 at 4 GHz, with a slope that runs linearly in VREG between them.

Time step at ff
   At ff, -40 C, three of the five line decks stopped at 3 ps with "timestep too small" on the input clock (model bench, schematic), while the band bench runs at 2 ps. ff now runs every line deck at 2 ps, and a deck that stops at another corner runs again at 2 ps. A 4 ps step saved no CPU against 3 ps (20.0 against 20.5 s for three points at tt) and moved band 1 at code 121 by 0.27 ps, so 3 ps stays at tt and ss.

Regulator into a resistor
   A one-code step with the DAC and the regulator into 123 ohm settled in about 1 ns (fn 1.27 GHz, tt), while the design notes give 9.4 and 18.1 ns with the line as load. With the line running (band 1 at 3.2 GHz, period averaged) VREG follows a 4-code step of VREF within about 1.5 ns (fn 640 MHz, damping 0.79, tt) and then follows VREF's own slow tail, which drifts about 0.13 mV over 10 ns on the fine string. That tail, a few percent of a one-code step, sets the settling times of the ldo_step bench, which are taken to a tenth of the step. The model bench uses the line as load.

Fits
   A first-order fit that searched the final value on a grid was 2% off on a known 1.6 us step, and a second-order fit that took the final value from the end of the record was 6% off in size on an overdamped step that had not settled. Both fits now solve the size (and the final value) by least squares at each trial time constant, and the tests hold them to 2 to 3%. An overdamped step fixes its slow pole well and its fast pole poorly, so the tests judge the slow pole there.

Half-line trim before a reacquire
   With the half-line trim taken right after the swap trim, the line was still held at the code acquired with the offset trim alone, 90 degrees plus e (2.3 ps), and the half-line search ended at a range end. The swap trim is now followed by a reacquire, as the sequencer table has it. The half-line trim nulls P2 to P4 against 90 degrees, so the held code's own dither (up to half a code) moves HTRIM by up to 1 code.

Lock window and a slow walk
   A 2 ps delay step (5 codes) taken at one step every 8 updates keeps LOCK, because each renewed window moves its anchor by at most 2 codes. Only a slew (after 32 equal decisions) leaves the window within one window. This is the rule of rtl/integrator.sv and of the VDD-step result above.

Random-jitter estimate
   The bench takes rj_ps from ``noise.rj_estimate`` of benches/noise.py and prints it with every numeric entry of its result as ``rj_<key>``. While that function was being written, the ss and ff runs stopped in it with an ngspice error ("reference: ngspice exit 1"), and the bench then printed no rj_ps and exited 1. At tt it returned 1.68 ps (interpolator 1.19 ps, VREG 1.12 ps), an estimate of that bench in progress, which misses the 0.5 ps row.

Open items
^^^^^^^^^^

- The model bench takes 370 s of CPU at tt with the jitter estimate, above the 300 s aimed at.
- vdd_step_lock is 0 at ss (above).
- The comparator noise is assumed (0.5 mV rms), and the VREG ripple gains, the receiver's VDD sensitivity, the trim step and the duty gain are taken from the design notes, ff borrowing tt where no ff run exists.
- The model's agreement with transistors (model_error_pct) is computed by the loop bench from ``model.trajectory`` and has not been run.


Random jitter
-------------

The random-jitter row (model.rj_ps, 0.5 ps rms from 1 MHz to 1.6 GHz) is an estimate. ngspice has
no periodic noise analysis and its devices are silent in transient, so ``benches/noise.py``
combines two transistor-level results: the edge sensitivity of CKOUT to charge injected at each
node of the clock path, from charge kicks in a transient, and the noise current of each of those
nodes at the bias it has when kicked, from .noise with the node held by DC sources. Every figure
below is such an estimate from transistors, never the jitter of a noiseless run.
``noise.rj_estimate(folder)`` returns the figures as a dict (``rj_ps`` is the total), and
``HABQDLL_CORNER=tt python3 benches/noise.py`` prints them.

Method
^^^^^^

The deck holds the receiver, reference DAC, regulator, line (trims at code 16, band loads of the
lock point), interpolator at code 0 and output buffer into 20 fF, with the mixer and sampler
inputs as gate pairs on the taps. The input is a 3.2 GHz differential clock through 50 Ω with
25 ps edges. The DAC is held at the lock point of the loop bench in the CI sign-off run of commit
a3e0020 (tt band 1 code 14, ss band 0 code 24, ff band 2 code 14), and VREG comes from the
regulator. Interpolator code 0 is used because P0 has the longest path through the line.

Two transients of the same deck are run, one without kicks and one with a kick aimed at each
rising CKOUT edge after four warm-up cycles. A kick is a 2 ps triangle of charge on one node of the
path of that edge (on both rails of a differential pair, with opposite signs). Its edge shift
against the clean run, divided by the charge, is the sensitivity at that instant. The instants of
a node are spread evenly from two transition times before its mid-swing crossing up to the
crossing of the node it drives, found by walking back from an output edge of the clean run. The
path has 20 nodes and 46 kicks.

.. list-table:: Path of a rising CKOUT edge at interpolator code 0
   :header-rows: 1

   * - Source
     - Nodes (pairs kicked together)
   * - receiver
     - OUTN/OUTP, XN/XP, YN/YP, CKB/CK
   * - line
     - L/LB, P5/P1, P2/P6, P7/P3, P4/P0
   * - interpolator
     - SELA, MIDA, BUSA, slice gate G (16 slices), MIX, PIOUT
   * - buffer
     - INB, X/Y of the level-up, UP, MID, CKOUT

For every kick the nets of the kicked node's block are read from the clean run at the kick's
instant. A .noise deck then holds every gate net, every port of the block and the sensed nodes
at those voltages, and reads the noise current in the source that holds the sensed node. Nets that
only join channels, resistors and capacitors (stack nodes, the receiver's tail and filtered
supply) are left to their DC solution. The white level of a node is the lowest density above
100 MHz, and the excess below it is taken as flicker noise.

The variance of an edge is the sum over nodes and instants of the sensitivity squared times the
noise charge of the instant's window (white density × window / 2), scaled by the band's share of
the half edge rate, (1.6 GHz − 1 MHz)/1.6 GHz. Flicker noise is slow against a cycle, so the
instants of one node add in amplitude with the same sign, and the result is integrated from
1 MHz to 1.6 GHz with each segment of the spectrum taken as a power law. A pair is given half of
the measured shift on each rail. The 16 slice gates each carry their own noise.

VREG noise is the .noise output of the DAC and regulator at the lock code, with the line's current
drawn by a noiseless resistor (the band bench's load, 123 Ω at tt in band 1). Its sensitivity is
read in the kicked run from a charge of 100 fC spread over one period into VREG after the last
kick, as the least-squares ratio of the edge shifts to the VREG change over the cycle before each
edge. The loop tracks VREG below its bandwidth, so VREG noise is weighted by the first-order
high-pass f² / (f² + (10 MHz)²), with 10 MHz the bound on the tracking bandwidth in the
Architecture (Budgets). ``vreg_untracked_ps`` gives the same figure without the high-pass.

Results
^^^^^^^

.. list-table:: Random jitter estimate (ps rms, 1 MHz to 1.6 GHz, transistors, interpolator code 0)
   :header-rows: 1

   * - Source
     - Budget
     - tt
     - ss
     - ff
   * - receiver
     - 0.15
     - 0.266
     - 0.542
     - 0.192
   * - line
     - 0.2
     - 0.135
     - 0.182
     - 0.122
   * - interpolator
     - 0.15
     - 1.185
     - 1.462
     - 0.921
   * - VREG
     - 0.15
     - 1.124
     - 0.930
     - 0.842
   * - buffer
     - 0.1
     - 0.254
     - 0.366
     - 0.206
   * - total (rss)
     - 0.5
     - 1.680
     - 1.861
     - 1.285
   * - VREG sensitivity (ps/mV)
     -
     - −1.66
     - −2.80
     - −1.29
   * - CPU (s)
     -
     - 136
     - 127
     - 193

The tt and ss columns come from ``HABQDLL_CORNER=tt python3 benches/noise.py`` and
``HABQDLL_CORNER=ss python3 benches/noise.py`` (3 ps maximum step), the ff column from
``HABQDLL_CORNER=ff python3 benches/noise.py`` (2.5 ps maximum step, after the 3 ps reference
run stopped with "timestep too small"). The corners are tt at 25 °C, ss at 105 °C and ff at
-40 °C, and each run keeps its decks under build/runs/CORNER_TEMP/noise_CORNER. Flicker noise
is below 0.05 ps in every source, because the kit's model cards set no noise parameters and the
BSIM-CMG defaults give a flicker corner near 4 MHz for a 4-fin device
(tests/cases/noise_spectrum.txt). The plot doc/jitter_sources_tt.png is drawn from the tt run's
figures by ``python3 scripts/plot_jitter.py --figures FILE``, where FILE holds that run's stdout.

The total misses 0.5 ps at every corner, by 2.6 to 3.7 times (1.68 ps at tt, 1.86 ps at ss,
1.29 ps at ff). Two sources set it.

Interpolator select node
   SELA, the output of bus A's select at code 0, gives 1.01 ps at tt, 1.23 ps at ss and 0.74 ps
   at ff alone.
   Its data device is a 2-fin rvt on VREG (0.445 V at tt), nearly in weak inversion, which
   charges about 2 fF (the kick lifts SELA by 5 to 6 mV for 0.01 fC) at 7 mV/ps into MIDA's
   12-fin gates. The sensitivity stays near 120 ps/fC over the 140 ps of the rise, so the
   shot noise of the data device (2.6e-24 A²/Hz at the crossing) integrates over the whole edge.
   A hand check agrees: for a device at I ≈ 12.6 µA, sqrt(2qI × 100 ps / 2) / I is about 1.1 ps.
   PIOUT (the 2-fin output inverter, 0.45 ps at tt, 0.66 ps at ss) and the slice gates (0.35 ps)
   are the next terms. The select stage needs more current or a faster edge (larger or
   lower-threshold data devices), which loads every tap, so the interpolator and spacing benches
   have to follow.

VREG
   VREG carries about 25 nV/√Hz from 1 MHz to 300 MHz (0.74 mV rms over the band at tt). At
   100 MHz the largest terms of .noise are the thermal noise of the DAC's fine string resistors
   (RF0 and RF1, 13.7 nV/√Hz each at VREG) and the fine select switch (FB2, 10 nV/√Hz). The fine
   string has no capacitors, so its noise reaches VREF unfiltered and the regulator passes it up
   to its own bandwidth, above the loop's 10 MHz, so the tracking removes almost nothing (1.137
   against 1.124 ps at tt). The edge moves by 1.66 ps/mV at tt and 2.80 ps/mV at ss at code 0. A
   filter between the fine string and the regulator's input (a few kΩ and tens of pF), or a
   lower-impedance fine string, would take most of this term.

The receiver exceeds its 0.15 ps at every corner (0.27 ps at tt, 0.54 ps at ss, 0.19 ps at ff),
mostly from XN and YN, the AC-coupled input of the VREG stage (10 kΩ bias resistor) and its first
inverter, and at ss also OUTN (0.36 ps). The buffer (0.25, 0.37 and 0.21 ps) is over its 0.1 ps
from the level-up's X node and UP. The line is inside its 0.2 ps at every corner.

Design attempts on the estimate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Five changes to the clock path and the reference DAC were tried at tt, each on a copy of the tree and each run with ``HABQDLL_CORNER=tt python3 benches/noise.py`` (transistors, 3 ps maximum step, 46 kicks; an estimate from .noise and stage sensitivities, like every figure of this section). None reaches 0.5 ps, and none is adopted yet: A and E change the load of every tap, so the band, spacing and loop benches must be run again before either can land, and B misses the DAC's linearity.

.. list-table:: Random jitter estimate by source at tt (ps rms, 1 MHz to 1.6 GHz)
   :header-rows: 1

   * - Attempt
     - Change
     - interpolator
     - VREG
     - buffer
     - receiver
     - line
     - rj_ps
   * - as built
     -
     - 1.184
     - 1.125
     - 0.254
     - 0.265
     - 0.135
     - 1.679
   * - A
     - select data devices 2-fin rvt to 4-fin slvt, pmos enables 4-fin lvt to 8-fin slvt
     - 0.803
     - 0.930
     - 0.319
     - 0.233
     - 0.111
     - 1.295
   * - B
     - DAC fine string 21 to 5.25 kOhm, fine switches 2 to 8 fins
     - 1.192
     - 0.346
     - 0.253
     - 0.265
     - 0.134
     - 1.301
   * - C
     - A and B
     - 0.787
     - 0.389
     - 0.320
     - 0.237
     - 0.110
     - 0.970
   * - D
     - A and 20 fF from VREF to ground, string unchanged
     - 0.802
     - 0.305
     - 0.320
     - 0.224
     - 0.110
     - 0.949
   * - E
     - C, output inverter 2 to 4 fins, slice transmission gates 1 to 2 fins
     - 0.754
     - 0.418
     - 0.229
     - 0.233
     - 0.111
     - 0.929

A took SELA from 1.006 to 0.244 ps, and the interpolator's INL stayed met (0.270 ps against 0.301 ps, smallest step 2.287 ps, ``benches/pi.py`` at tt; E gave 0.349 and 2.254 ps). B raised the DAC's DNL to 0.732 LSB and its worst step settling to 2.44 ns (``benches/rdac.py``), against 0.196 LSB and 0.43 ns as built, and draws 0.11 uA more. D keeps the DNL and adds no current, but the 20 fF on VREF stretches a middle-tap step to 2.2 to 2.5 ns, about half the 5 ns update, which the loop bench would have to confirm. A resistor string alone cannot meet the 0.15 ps VREG budget: kT/C noise within a 1 ns settling time needs about 3 kOhm of source resistance. A second series of runs on the same bench moved all eight selects to slvt with the data devices kept at 2 fins (1.330 ps; SELA 0.431 ps) and added 20 fF on VREF to it (0.866 ps as printed, about 1.0 ps with the step-edge sensitivity below, worst DAC step 2.47 ns); the spacing bench on that tree gave 3.394 ps against 3.416 ps (12 seeds, tt), so the faster selects do not disturb the taps. After those two changes the interpolator (0.77 ps) and VREG (0.57 ps) are still the largest terms, and the regulator's mirror and input pair add about 5 nV/sqrt(Hz) of the 22 nV/sqrt(Hz) left on VREG at 100 MHz.

The VREG column is the bench's own figure, whose sensitivity fit is not reliable: benches/noise.py skips the edge that follows the VREG charge step and fits the next two, while the regulator is recovering, so the fitted sensitivity moves with the DAC (-0.77 to -1.07 ps/mV in B to E, against -1.66 as built). The edge right after the step gives -1.75 ps/mV on the path as built and -1.35 on A's path. With those, the totals are 1.413 (B), 1.039 (C), 1.050 (D) and 0.988 ps (E). The fit is to be corrected before the next design round.

Limits of the estimate
^^^^^^^^^^^^^^^^^^^^^^

- Each node's sensitivity is sampled at one to three instants (SELA, MIX and the line at three,
  BUSA at one, the rest at two). SELA's sensitivity is flat over its edge, so its figure depends
  little on this.
- A kick is credited only with the edge it aims at. With kicks on every cycle, the next edge's
  shift (about 5% of the aimed one on L, measured with kicks three cycles apart at tt) is left out.
  The receiver's coupled nodes XN and XP hold a kick for longer (10 kΩ on about 40 fF), so their
  figure is low by the part that lands on later edges.
- A differential pair is given half the shift on each rail.
- The line's own supply current noise, which reaches VREG, is not counted.
- Flicker noise of one node is summed over its instants with the same sign, an upper bound.

CPU
^^^

A run takes 127 s of CPU at ss, 136 s at tt and 193 s at ff, above the 120 s aimed for. The two
transients take about 60 s each at 3 ps (57 cycles of 3.2 GHz, 1.1 s a cycle), and the held
decks, presets and the VREG .noise the rest. At ff the failed 3 ps reference run and the 2.5 ps
step add about 55 s. Fewer kicks would bring it under 120 s, at the cost of the sampling above.

Problems met
^^^^^^^^^^^^

Restarting from a saved state
   The first plan ran one warm-up transient and started the kicked runs from its last time point
   with .ic on every node and uic. With the OSDI BSIM-CMG devices the node voltages jump at the
   first step (an inverter output set to 0.45 V by .ic starts at 0.363 V, seen on a two-inverter
   deck at tt), so the restarted line ran 12 ps off its edge for several cycles. Both
   transients now start from the same presets and are compared edge by edge, so the settling of
   the first cycles and the slow VREG drift (0.5 ps over 50 cycles) cancel.

Step size
   A 4 ps maximum step stopped with "timestep too small" at CKIN_P at tt, and 3 ps did so at ff,
   -40 °C (at 3.47 ns). The bench runs at 3 ps and repeats both transients at 2.5 ps when the
   first step fails, since the two runs must share their step.

Kick size
   The first kicks of 0.5 fC on the receiver's OUTN and XN lifted those nodes by 150 mV for a few
   picoseconds, which toggled the next inverter and shifted edges by up to 25 ps. Each charge is
   now set to lift its node by about 1.5% of its swing at the end of the kick (tt), and a kick that
   lifts its node by more than 10% of the swing stops the run.

Held bias points
   With every net held, SELA came out at 3.7 ps at tt: the enable device of the select sat
   between two sources, so its channel noise reached SELA in full instead of being degenerated by
   the data device. Nets that reach no gate are now left to their DC solution, which gives 1.0 ps.
   Near 100 GHz the density of such a node rises again through device capacitance, so the white
   level is the lowest density above 100 MHz rather than the density at the top of the sweep.

Free nets at ff
   At ff, -40 °C some bias points of the line's and the interpolator's held decks failed gmin and
   source stepping (nets between two devices that are both off) and were solved only by
   ngspice's transient operating point, which the run check rejects. Those two decks now carry
   10 GΩ from every node to ground (rshunt), which solves them directly and leaves the tt spectra
   of both unchanged to the printed digit. The same option on the buffer's deck gave the
   level-up's Y node a flat 6.5 A/√Hz at tt, a failed solution that passed as a figure
   (1.5e10 ps), so the buffer and receiver decks carry no shunt, and a density above 1 nA/√Hz now
   stops the run.

False solution of a free net at ff
   In the clean-clone CI run of commit 2282fe0 the model bench stopped at ff: kick 18 of the
   line's held deck gave a flat 229 µA/√Hz on the stage-3 OUTB node. The shared deck's operating
   point at that bias had put the dangling output of the 768-fin fixed-load inverter at 0.148 V
   with its input at 0.098 V and VREG at 0.445 V, a false solution with 4.6e18 A in the holding
   source; a .nodeset of that net alone, or a shunt of 1 GΩ, gives the true 0.445 V and 0.88 mA.
   A bias point whose spectrum fails the checks of the shared deck is now run again in a deck of
   its own, each free net started from its value in the reference run (.nodeset), and the run
   still stops if that fails too. The ff estimate with the retry is 1.449 ps (transistors,
   ``HABQDLL_CORNER=ff``, commit a8c05f3), as before.

Outside this bench
^^^^^^^^^^^^^^^^^^

The row random_jitter stays pending: it misses at every corner, and no design attempt on the
interpolator's select stage or the DAC's fine string has been made yet. Those changes belong to
spice/pi.sp and spice/rdac.sp and move the interpolator, spacing, band and regulator benches with
them. benches/model.py calls ``noise.rj_estimate`` and prints ``rj_ps``, which adds 127 to 193 s
of CPU to the model bench at each corner.

Tests
^^^^^

``python3 -m pytest -q tests/test_noise.py`` (49 cases, all passing) checks a white source of known
density through a known sensitivity, the 1/f integral over the band and with a moved lower limit,
the amplitude sum of flicker instants, the loop high-pass at its corner and integrated over a white
and a 1/f density, the root sum of squares, missing, garbled, short and negative .noise output and a
density above any device noise, a kick run whose edges do not move or lose an edge, the sign of the
VREG sensitivity, the path walk with a swapped edge, the kick schedule and charges, the flattening
of the cells and the nets a bias point holds.


Benches
-------

Most benches keep their circuit, sources and analysis in a plain ngspice deck under benches/, and the Python script only writes the run's parameters, runs the deck and measures. A deck begins with its title line, says in the comment below how to run it by hand, lists its parameters on ``* parameters:`` lines and includes ``params.inc``. The script writes params.inc into the run folder for every run. It holds the corner header (the models, .temp, the vdd, rfac, cfac and cwire parameters and the cells outside signoff, or signoff's header and netlist inside it) and a .param line for every listed parameter. A listed parameter without a value, or a value for a name the deck does not list, stops the script before ngspice starts. Where a variant changes more than numbers, the script writes a netlist fragment that the deck includes by name: a seed's device copies (seed.inc), a starting state (start.inc) or the interpolator's code sequence (controls.inc).

Three facts of ngspice 45 shape the decks. A relative .include is resolved against the working directory and not against the deck's folder, so every run starts in its run folder and the deck itself is never copied. The start-up file .spiceinit is read from the deck's folder first and then from SPICE_USERINIT_DIR, which signoff points at a file of its own without the hsa behaviour, so the scripts set SPICE_USERINIT_DIR to the run folder, whose .spiceinit sets one thread, hsa and the OSDI model. An .if branch that is not taken must still name only known subcircuits, so a deck picks between variants with .if only where every bench that runs it includes the same cells (the rx bench under signoff has no ldo, so the cold start's disabled regulator has a deck of its own).

.. list-table:: Decks
   :header-rows: 1

   * - Deck
     - Benches
     - Parameters
   * - rx.sp
     - rx, div16
     - input frequency, VREG, VDD step
   * - coldstart.sp
     - coldstart
     - VREG from the disabled regulator or a resistor
   * - obuf.sp
     - obuf
     - VREG
   * - rdac_sweep.sp, rdac_op.sp, ldo_op.sp, rdac_steps.sp, rdac_window.sp
     - rdac (rdac_sweep.sp also model, rdac_op.sp and ldo_op.sp also psrr, ldo_step and noise)
     - DAC code or code sequence, VREF, load, window codes
   * - flsamp_states.sp, flsamp_sweep.sp
     - flsamp
     - frequency, VREG, data-edge offsets
   * - pi_search.sp, pi.sp
     - pi
     - VREG, band, code sequence
   * - psrr.sp
     - psrr
     - DAC code
   * - ldo_step.sp
     - ldo_step
     - two or three DAC codes
   * - comparator_search.sp, comparator_stable.sp
     - comparator
     - nine trim codes, input differences and common mode, threshold

Moving the benches onto these decks left every figure that they print at tt the same to its last printed digit, and the receiver's unrounded delays moved by under 1e-20 s (transistor-level schematic runs at tt of commit 9b29eca and of the decks, ``signoff sim signoff/habqdll.toml BENCH --corner tt`` for rx, coldstart, pi, psrr and comparator, ``HABQDLL_CORNER=tt python3 benches/BENCH.py`` for div16, obuf, rdac, flsamp and ldo_step, and ``model.py --check habqdll/params/tt.json``). The receiver, cold-start, interpolator and PSRR runs take the same time points as before, and the comparator's search now checks its bracket in two runs of nine comparators instead of one of eighteen. The flsamp bench stops at tt before and after (pending list, flsamp_sweep).

To run a deck by hand, ``python3 benches/rx.py --params DIR`` writes DIR/params.inc and DIR/.spiceinit for the corner in HABQDLL_CORNER and stops before its first run. ``--deck NAME`` lets the bench simulate up to its first run of benches/NAME.sp and writes that run's files instead, which a deck that needs an earlier result (an operating point or a supply search) requires. Then ``cd DIR && ngspice ROOT/benches/rx.sp`` runs it, ROOT being the project's root. The band, detector, duty, spacing, noise, model, loop and cosim_check benches still build their decks in Python, as do the model bench's receiver supply step, the regulator's AC transfer deck, the band-search part of ldo_step and the comparator's noise runs (``comparator.py noise``).

Bench run cost
--------------

The short benches were run at their present settings and at a longer maximum time step or fewer settling cycles, and a setting was kept only where every printed figure moved by less than the tolerance of the run-cost work: 0.05 ps and at most a tenth of the figure's margin for timing figures, 0.05 mV or 2% (the larger) for ripple and voltage figures, and no change at all in pass/fail and count rows. Only psrr, coldstart and pi changed. Every figure below comes from transistor-level schematic runs made here with ngspice. No figure comes from the model.

Each run went to its own folder under build/runs/cost/ (``SIGNOFF_DIR=build/runs/cost/TAG HABQDLL_CORNER=CORNER [HABQDLL_TEMP=-40] python3 benches/BENCH.py``). A small driver set the bench's constant before ``main()`` for the setting under test, so both runs of a pair used the same bench code. The spacing runs used ``--workers 1`` so that no more than two ngspice processes ran at a time. The figures do not depend on the worker count. CPU is the bench's own ``*_cpu_s`` line and ``cpu_total_s``, in seconds.

.. list-table:: Result, tt (band at tt, -40 C)
   :header-rows: 1

   * - Bench
     - Setting before
     - Setting after
     - cpu_total_s before
     - cpu_total_s after
   * - band
     - 2 ps
     - 2 ps (3 and 4 ps stop, see below)
     - 327.5
     - 327.5
   * - spacing
     - 2 ps, 5 settling and 36 warm-up cycles
     - unchanged (the candidates moved figures, see below)
     - 579.4
     - 579.4
   * - coldstart
     - 2 ps
     - 4 ps
     - 172.4
     - 133.5
   * - psrr
     - 2 ps
     - 4 ps
     - 314.3
     - 170.1
   * - pi
     - 2 ps
     - 3 ps
     - 164.1
     - 132.1
   * - duty, rx
     - not run
     - unchanged
     -
     -

Scaled to the last CI sign-off run (band 30, spacing 28, coldstart 11, psrr 11, pi 9, duty 8.5 and rx 4 minutes), these benches fall from about 101 to about 91 minutes, 10% less. The 40% cut was not reached, because band and spacing, which are more than half of the sum, keep their settings.

psrr
   A 4 ps maximum step moved every ripple figure by under 0.02 mV (1.2%) and halved the CPU. The step is set by ``STEP`` in the bench.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 2 ps
        - tt, 4 ps
        - ss, 2 ps
        - ss, 4 ps
      * - vreg_ripple_mv_top
        - 1.574
        - 1.581
        - 4.445
        - 4.463
      * - vreg_ripple_mv_mid
        - 0.6727
        - 0.6705
        - 1.372
        - 1.375
      * - vreg_ripple_mv_bottom
        - 0.5443
        - 0.5436
        - 0.774
        - 0.7738
      * - psrr_db_worst
        - 25.6
        - 25.56
        - 16.58
        - 16.55
      * - psrr_cpu_s
        - 312.3
        - 167.2
        - 277.8
        - 128.8
      * - cpu_total_s
        - 314.3
        - 170.1
        - 280.2
        - 130.8

   Runs: build/runs/cost/psrr_base, psrr_4p (tt), psrr_ss_base, psrr_ss_new (ss).

coldstart
   A 4 ps maximum step left every figure unchanged except the grounded case's VREG peak, which moved by 0.0002 mV at tt and ss. The CPU fell by 23% at tt and 30% at ss.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 2 ps
        - tt, 4 ps
        - ss, 2 ps
        - ss, 4 ps
      * - coldstart_ckdiv_edges
        - 6
        - 6
        - 6
        - 6
      * - coldstart_vreg_peak_mv
        - 117.2
        - 117.2
        - 143.9
        - 143.9
      * - coldstart_ckdiv_edges_grounded
        - 6
        - 6
        - 6
        - 6
      * - coldstart_vreg_peak_mv_grounded
        - 0.2337
        - 0.2339
        - 0.2131
        - 0.2133
      * - coldstart_ok
        - 1
        - 1
        - 1
        - 1
      * - coldstart_cpu_s
        - 171.8
        - 132.8
        - 153.9
        - 106.8
      * - cpu_total_s
        - 172.4
        - 133.5
        - 154.6
        - 107.7

   Runs: build/runs/cost/coldstart_base, coldstart_4p (tt), coldstart_ss_base, coldstart_ss_new (ss).

pi
   The pi bench now runs its supply search and its interpolator deck at a 3 ps maximum step. A 4 ps step was also within 0.05 ps at tt, but it moved the ff INL by 0.043 ps, which is more than a tenth of its 0.34 ps margin to the 2.5 ps limit. ff, the corner with the least INL margin, stands in for the slow-corner check here.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 2 ps
        - tt, 3 ps
        - tt, 4 ps
        - ff, 2 ps
        - ff, 3 ps
        - ff, 4 ps
      * - inl_ps
        - 0.2943
        - 0.3011
        - 0.2749
        - 2.1640
        - 2.1575
        - 2.2072
      * - min_step_ps
        - 2.3142
        - 2.3134
        - 2.3084
        - 1.7888
        - 1.7961
        - 1.8272
      * - VREG found by the search (V)
        - 0.4426
        - 0.4427
        - 0.4426
        - 0.4458
        - 0.4458
        - 0.4459
      * - pi_cpu_s
        - 163.5
        - 131.2
        - 97.6
        - 159.5
        - 132.7
        - 107.7
      * - cpu_total_s
        - 164.1
        - 132.1
        - 98.2
        - 160.0
        - 133.4
        - 108.5

   Runs: build/runs/cost/pi_base, pi_3p, pi_4p (tt), pi_ff_base, pi_ff_3p, pi_ff_4p (ff).

band: the step stays at 2 ps
   At tt, -40 C the bench took 327.5 s at 2 ps (264.1 s for the 16-point 2.5 GHz deck, 55.7 s for the 4 GHz deck). At 3 and 4 ps the 2.5 GHz deck stopped with "timestep too small" on several points, always at CKIN_P and 4 to 6 ps after the end of an input clock edge (for example at 0.8295 ns and 1.6325 ns with 3 ps, 0.831 ns and 1.231 ns with 4 ps). The node is the receiver input behind the 50 ohm source resistor, which has no capacitance of its own besides the input pair's gates. The stop is repeatable point by point. A 1 ps print step (``.tran 1p ... 0 3p``) let point 0 run through in a 1.2 ns probe but not every point of the whole deck, and at 4 ps neither ``itl4=40`` nor ``xmu=0.4`` cleared it. A wire estimate on CKIN_P and CKIN_N, which the bench now carries like every other net, did not clear it either (4 ps, trap), nor did gear integration at 4 ps. The 2 ps figures moved by under 0.002 ps with the wire estimate. The cause is open, and band keeps 2 ps, so its figures and CPU stay as in the 2 ps run.

   .. list-table:: 2.5 GHz deck, tt, -40 C, 16 points
      :header-rows: 1

      * - Setting
        - Points stopped
        - CPU of the deck (s)
      * - 2 ps
        - 0
        - 264.1
      * - 3 ps
        - 4
        - 168.6
      * - 3 ps, 1 ps print step
        - 3
        - 154.7
      * - 4 ps
        - 13
        - 88.2
      * - 4 ps, 1 ps print step
        - 12
        - 97.2
      * - 4 ps, itl4=40
        - 13
        - 91.1
      * - 4 ps, xmu=0.4
        - 15
        - 104.2

   The 2 ps figures (build/runs/cost/band_base) were unworking_points 0, window 431.75 to 540.40 mV, fast_margin_ps 17.484, slow_margin_ps 15.776, overlap_pct 70.180, spans 22.765, 29.223, 36.303 and 47.082 ps for bands 0 to 3, band_cpu_s 326.5. The cycle counts leave no room either: at 2.5 GHz the five measured cycles must follow the regulator's 2.5 ns recovery, which needs 12 cycles.

band: 3 ps, once the cause of the stops was found
   The stops above were traced on single points of the 2.5 GHz deck. With ngspice's ``ngdebug`` set, every attempt after the stop reports "non-convergence, node ckin_p is nan": a device returned NaN on a Newton iterate, and NaN then stays in the solution whatever the step, so the step falls to its 5e-24 s floor. CKIN_P is named only because it is the first node of the deck that a source does not hold; with the receiver moved to the end of the netlist the same stop named an internal node of the DAC. The stop needs neither the line nor the regulator: the receiver with its CKD load alone stops at 4 ps at tt, -40 C. A DC sweep of each flavour alone (gate and drain from -30 to +30 V, bulk at -1, 0 and +1 V, ff, -40 C) gave no NaN, and with the kit's gate-to-channel tunnelling term switched off in a copy of the model card (``igcmod = 0``, a diagnosis only: the benches keep the kit's cards) all nine stopped ff, -40 C points of a receiver-only deck ran through at 4 ps. So the NaN comes from that term on an iterate far from the solution, where the model has no voltage limiting in ngspice.

   Iterates go far on nodes with little capacitance and strong drivers. The band bench's stand-in for the divider's clock input (a 5/4-fin inverter on CKD) had only the wire estimate on its output, a node well under 1 fF. Loaded by a 2-fin gate pair, as the divider's first stage loads its own clock gates, every point at tt, ss and ff, 105 C ran through at 4 ps; at ff, -40 C nine of 16 points still stopped at 4 ps, in the receiver (a receiver-only deck stops the same way), where loading one more node (the dummy driver's output) only moved the stops to other points. At 3 ps with the loaded stand-in every point of all six corners ran through, so the bench runs at 3 ps. The model bench's line decks share these lines and now run at 3 ps at ff too (they stopped there at 3 ps before). The loop bench at ff, which holds the whole IP and no stand-in, keeps 3 ps.

   .. list-table:: band at 3 ps with the loaded stand-in, against the CI sign-off run of commit bff128c (2 ps)
      :header-rows: 1

      * - Corner
        - fast_margin_ps 2 ps
        - fast_margin_ps 3 ps
        - slow_margin_ps 2 ps
        - slow_margin_ps 3 ps
        - band_cpu_s 2 ps
        - band_cpu_s 3 ps
      * - tt, -40 C
        - 17.485
        - 17.356
        - 15.776
        - 15.810
        - 300.8
        - 237.1
      * - tt, 105 C
        - 11.534
        - 11.569
        - 20.418
        - 20.448
        - 298.0
        - 237.9
      * - ss, -40 C
        - 8.694
        - 8.553
        - 25.229
        - 25.239
        - 297.5
        - 240.1
      * - ss, 105 C
        - 0.831
        - 0.875
        - 36.648
        - 36.662
        - 294.1
        - 228.2
      * - ff, -40 C
        - 23.739
        - 23.577
        - 4.625
        - 4.651
        - 372.3
        - 298.3
      * - ff, 105 C
        - 18.951
        - 18.995
        - 7.206
        - 7.238
        - 360.7
        - 273.7

   Every point worked at every corner (unworking_points 0). The margins moved by 0.01 to 0.16 ps. The 3 ps runs shared eight cores with up to eight other processes. Transistor-level schematic runs; no figure here comes from the model.

comparator: shorter search decks
   The comparator bench's threshold search ran each bisection step as a 3.2 ns deck with the clock falling at 1 ns. The detector's comparator search already reads a decision from a 0.8 ns deck with the clock falling at 0.3 ns, and the decision resolves within 160 ps (comp_resolve_ps 157.1 at tt). With those times every threshold at tt came out the same to 0.01 mV (codes 0 to 127: 89.47, 46.46, 44.61, 1.02, -1.03, -2.54, -44.63, -46.48 and -89.49 mV), and every printed comparator figure was unchanged, while the bench's CPU fell from about 160 to 66 s. The stability run keeps its ten 5 ns updates.

duty: the seeds as a bench of their own
   The duty_polarity fault reran the whole duty bench at every corner, twelve mismatch seeds at tt included (330 s in the CI run of commit bff128c), though its row reads only the nominal sign. The seeds now run as the bench duty_mismatch (``benches/duty.py --seeds``, at tt), which repeats the nominal run its seeds start from (about 30 s), and the duty bench keeps the nominal slope, sign and readings at every corner.

Loop bench: steps and the model fit
   The loop run's cost is set by the edges, not by the step limit: at tt a 4.5 ps limit took as much CPU as 4 ps (1278 against 1258 s for the same 165 ns, both on a loaded machine) and moved the settled tap error from -0.243 to -0.344 ps, and at ss a 5 ps limit ran 6.4 s a simulated ns. At ff, 4 ps stopped again at 12.9 ns, so ff keeps 3 ps. The loop bench now fits the model for 3.2 GHz alone (``fit_for_corner(folder, lean=True)``), without the 2.5 and 4 GHz line decks, which were about 45% of the fit's line CPU; in the CI run of commit 86e8f93 the fit took 135 to 169 s against 163 to 254 s in the CI run of commit bff128c.

Other settings tried
   Spacing at 3 ps (tt, 12 seeds) gave worst_error_ps 3.289 against 3.416 and nominal_worst_ps 1.683 against 1.535, with 10% less CPU, and four settling cycles with a 24-cycle warm-up at ss moved two means by 0.067 ps, so spacing keeps 2 ps and five settling cycles. Band with 10 and 12 cycles (against 12 and 14) lost one point at ss, 105 C to the settling check. Cold start at ff at 3 ps saved 11 s of 178.

CPU time and load
   The CI run of commit 86e8f93 summed 223.0 minutes. Against the CI run of commit bff128c (207.7 minutes) the comparator fell from 8.1 to 4.2 minutes, the faults from 5.8 to 2.7 and band from 32.1 to 29.6, while benches whose work had not changed took 4 to 37% more CPU (psrr 5.8 to 8.0, model 18.0 to 21.5, loop tt 1570 to 1826 s). Both runs used signoff's default of one job a core on the eight cores, and the first quarter of the later run shared them with two other ngspice workers. The CPU time of a bench grows with the load: the comparator bench at tt took 53 s alone, 67 s with three copies of it beside it and 85 s in the CI run beside seven other benches. CI therefore runs sign-off with two jobs (``signoff run -j 2``), as on the two-core machine it must fit. The CI run of commit 74932b3 then summed 191.2 minutes in 99 minutes of wall time, with the same figures: band 22.1 minutes (29.6 before), spacing 25.8, model 20.1, comparator 3.0, and the loop bench 27.5, 30.0 and 31.1 minutes at tt, ss and ff (88.5 in all, with 1063 to 1280 s of loop run, 412 to 465 s of detector mismatch run and 120 to 144 s of model fit). The loop bench is nearly half of the sum, and its run is set by the number of updates it simulates (33 to 37 at 5 ns), so the cuts that remain must come from the loop's work: a preset that is the steady state, so that the run starts the intended 14 codes from lock and ends stationary, and fewer detector decks.

spacing: settings unchanged
   A 4 ps step moved the nominal spacings by up to 0.25 ps, the trims of 9 of the 12 seeds by one or two codes and worst_error_ps from 3.416 to 3.847 ps, so the step stays at 2 ps. Three settling cycles in each seed run (against 5) and a 24-cycle warm-up (against 36) kept every figure within 0.02 ps at tt and saved 31% of the CPU, but at ss seed 2's DTRIM went from 21 to 20 and worst_error_ps, worst_error_untrimmed_ps and several means and sigmas moved by 0.063 to 0.085 ps. Three settling cycles alone gave the same move at ss, so the seed runs keep 5. A seed's trimmed runs later came to start from the end of that seed's own first run, which needs 2 settling cycles (Run cost of the CI run). Two settling cycles and an 18-cycle warm-up moved worst_error_ps by 0.065 ps already at tt. The run count stayed at 32 in every case but the 4 ps run (35).

   .. list-table::
      :header-rows: 1

      * - Corner, setting
        - worst_error_ps
        - worst_error_untrimmed_ps
        - nominal_worst_ps
        - largest move of a mean or sigma (ps)
        - spacing_cpu_s
      * - tt, 2 ps, 5 and 36 cycles
        - 3.416
        - 8.422
        - 1.535
        -
        - 579.4
      * - tt, 4 ps
        - 3.847
        - 8.450
        - 1.708
        - 0.236
        - 349.3
      * - tt, 3 and 36
        - 3.397
        - 8.428
        - 1.535
        - 0.007
        - 436.2
      * - tt, 3 and 24
        - 3.397
        - 8.428
        - 1.535
        - 0.007
        - 401.4
      * - tt, 2 and 18
        - 3.351
        - 8.459
        - 1.535
        - 0.027
        - 311.4
      * - ss, 2 ps, 5 and 36 cycles
        - 3.442
        - 8.940
        - 1.674
        -
        - 472.8
      * - ss, 3 and 24
        - 3.379
        - 9.023
        - 1.676
        - 0.077
        - 356.2
      * - ss, 3 and 36
        - 3.378
        - 9.025
        - 1.676
        - 0.077
        - 397.2

   Runs: build/runs/cost/spacing_base, spacing_4p, spacing_settle3, spacing_s3w24, spacing_s2w18 (tt), spacing_ss_base, spacing_ss_new, spacing_ss_s3w36 (ss), all 12 seeds.

duty and rx
   Neither was run. The duty bench's decks take their step (4 ps) and stop times from the detector bench. ``detector.SEED_STOP`` has since gone from 5 to 4 ns in the working tree, which also shortens the duty seed runs, and the duty figures at 4 ns have not been compared with those at 5 ns (duty_mean_error_ps at tt has 0.17 ps of margin, so a tenth of it is 0.017 ps). The rx bench's supply-step run uses 1 ps for a figure that is already over its 0.02 ps/mV limit at ss.


Repairs of the second cut
-------------------------

Every figure in this section comes from schematic (transistor-level) ngspice runs or from the loop model fitted to them, at the corner named, on a machine that ran five to ten other simulations beside them (load average 6 to 13 on 8 cores), so CPU times here are comparable only within one table.

Model parameters at the corner
   The model bench now measures every parameter at the corner it runs, and each entry of the fit's ``sources`` names the deck and the corner. tests/test_model.py refuses a source that is not a run at the corner (``source_problems``), and the committed tt fit passes it. The parameters below were taken before the comparator noise was measured at the filter's common mode (model bench at tt, ss and ff, run folders modelp/tt3, ss3 and ff2).

   .. list-table::
      :header-rows: 1

      * - Parameter
        - tt
        - ss
        - ff
        - Deck
        - Before
      * - VREG ripple per VDD ripple at 100 MHz, codes 0, 64, 127
        - 0.0180, 0.0223, 0.0511
        - 0.0258, 0.0461, 0.1501
        - 0.0153, 0.0153, 0.0227
        - ripple_ac0, 64, 127
        - psrr bench figures, tt values at ff
      * - regulator DC VDD rejection (V/V), load (ohm)
        - 0.0093, 130.2
        - 0.0266, 154.8
        - 0.0074, 102.9
        - supply
        - same run into the tt line resistor
      * - trim step (mV), filter common mode (V)
        - 2.307, 0.1886
        - 2.701, 0.1940
        - 1.901, 0.1867
        - trim, detector
        - comparator bench step times 1.3
      * - duty gain (mV/ps), buffer term (mV)
        - 3.431, +0.016
        - 3.258, -0.302
        - 3.544, +0.030
        - duty_gain
        - duty bench, tt at ff
      * - test-mode feedthrough (mV)
        - -5.15
        - -6.44
        - -2.19
        - detector
        - -3.08 at every corner
      * - detector output limit (mV)
        - 410.3
        - 414.2
        - 413.0
        - detector (tap 70 ps early)
        - 0.8 of VREG, assumed
      * - receiver delay per VDD (ps/mV)
        - -0.0232
        - -0.0256
        - -0.0229
        - rx_supply_low, rx_supply_high
        - +0.0216 from the rx bench at ss

   The ripple transfer comes from an .ac of DAC and regulator into the resistance that draws the line's measured current, which costs 0.3 s against about 390 s for the psrr bench's transient with the running line. The two agree within 3% (tt 0.541, 0.670, 1.534 mV against 0.544, 0.671, 1.581 mV for 30 mV at codes 0, 64, 127; ss 0.775, 1.383, 4.504 against 0.774, 1.375, 4.463 mV; ``python3 benches/psrr.py`` at tt and ss). With the tt line resistor of benches/band.py at every code, code 127 at tt read 16% low, because the pass device's operating point follows the line current. The receiver's VDD sensitivity at the lock VREG (0.446 V at tt) is larger than the rx bench's at 0.49 V, where its project row is judged. The output path ratio stays the netlist estimate of 3.5, because no figure of the model reads the output error and the interpolator runs in no deck of this bench.

   Design failures met. The test-mode records overshoot while the common mode settles, so fitted with poles of their own they read -3.2 to -5.4 mV depending on the window; every channel now takes the two poles fitted to the normal, swapped and +5 ps records. The receiver run with the divider found no operating point at ff, -40 C at some pairs of VDD and VREG; the divider's first-stage gate pairs now load CKD, as in the band bench, both runs start at the nominal VDD and VDD moves at 1.5 ns.

Comparator input noise
   ``comparator.input_noise`` gives the comparator's input-referred noise from charge kicks and .noise at its bias points, an estimate because ngspice's transient has no device noise. One transient holds a reference comparator at its threshold, two copies at plus and minus the gain step and 50 kicked copies (charges on XA, XB, OA, OB and TAIL at ten instants around the clock edge). The differential of the latch at the read time, where the gain reaches 15, gives each kick's input-referred sensitivity. .noise of held decks at each instant gives every device's current density, and the variance is the sum over devices and instants of S/2 times the squared sensitivity. The filter's thermal noise at the comparator input, from .noise of the filter with the comparator held mid-integration, is added, since it is independent from one decision to the next: 0.814 mV of the 2.514 mV at tt with three sections (model fit of commit b3e6160, comparator 2.379 mV), about the 2kT/C of the 11.7 fF on each output.

   At a common mode of 0.22 V (``HABQDLL_CORNER=<corner> python3 benches/comparator.py noise 0.22``) it gave 2.22, 2.57 and 1.90 mV rms at tt, ss and ff, with the input pair (0.92 and 0.98 mV at tt) and the reset of OA and OB sampled at the clock edge (0.91 and 0.95 mV) the largest parts. The integration is short (XA falls within 8 ps of the edge), which is why the figure is large for a StrongARM. A transient with seeded noise currents (numpy's default_rng, seeds 1 to 3, 120 copies) gave 1.86 mV against the estimate's 2.06 mV for the comparator alone at tt, 0.22 V, and a probit fit of its decisions 2.07 mV, within the 6.5% statistical error of a 120-copy figure.

   At the filter's own common mode (0.187 to 0.194 V) two failures were met. A 20 aC kick on OA at the clock edge left the linear range before the read time, so OA and OB now take 8 aC. Fifty copies left the ff operating point without a solution, so the deck carries 10 Gohm from every node, as the detector's comparator decks do. With the gain copies at plus and minus 2 mV the symmetry check failed at tt, so they stand at 1 mV. The figures are then 2.67, 3.13 and 2.39 mV rms at tt, ss and ff (run folders main/g1_tt, g1_ss, g1_ff), about five times the 0.5 mV the model assumed. The model bench's own run at tt then stopped on the check that the gain copies sit symmetrically about the reference: at 0.1886 V the ladder's linear threshold left the reference 9% off centre at the read time. The gain is taken from both copies, which cancels the latch's square term, so the check now allows 15%. The estimate is numerically sensitive to the read time: two common modes 2 uV apart at tt gave 2.67 and 3.05 mV (main/g1_tt, main/v3_tt), so it carries about 15% of scatter.

Tracking bandwidth with the measured noise
   With the comparator's noise in the plant, the code's answer to a one-code delay wander stays near 0.8 from 0.25 to 1 MHz at tt and is 0.67 at 2 MHz, and at ss it is 0.64 at every frequency, so the model found no -3 dB point and the bench could not print ``tracking_bw_mhz``. Two causes were found. The noise is as large as a one-code wander at the filter (about 2.2 mV), so eight equal decisions rarely come in a row. The wander was also one code at the line's own quarter-period code, while the detector's offsets settle the loop elsewhere (at ss, 4 GHz, code 95.5 against 113.8), where a code is worth less delay. The tracking response now runs without comparator noise, which bounds the product's bandwidth from above, the side that the 10 MHz limit judges, and the wander is one code at the code where the loop settles. The fits of modelp/tt3, ss3 and ff2 then give 8.14, 8.17 and 8.40 MHz.

Lock time with the model's logic matched to the RTL
   The model's lock time is run by its Python copy of the logic. That copy ignored no decisions before a vote and left out the harmonic check, so at tt it gave 3.77 us where the logic as built needed more. tests/test_rtl.py now drives the copy with a Python copy of the Icarus harness's detector and compares it with the RTL on every edge: they agree in the cold start, band search with its errors, the swap, half-line and duty trims, harmonic escape, a harmonic lock found in track and loss of lock, and in the logic bench's cold start at 3.2 GHz (821 updates in both). Four differences at the DAC's range ends, none on the lock-time path, stayed as expected failures there at first. The copy now counts an outward decision from the code at which it was taken, keeps acquire's update count across a hand-over with a load edge that takes no decision, pins on 32 outward decisions in acquire too, and restarts a timed-out acquire from its first code and band; the four cases agree with the RTL on every edge, and the model's lock times, tracking bandwidth and VDD-step excursions on the fits of tt, ss and ff from the clean-clone CI run of commit 0d9739b are unchanged to the last printed digit. With the copy matched, the model gave 5.79 us at tt (2.5 GHz, band 3, 905 updates from the end of the offset trim).

   Attempt 1, votes of 8 decisions in place of 16 on the 7-bit TRIM searches, gave 4.74 us (741 updates). In the loop model (3.2 GHz, tt fit, seeds 1 to 40) this widens the swap trim's spread from 0.55 to 0.67 codes and the lock-window tap error's from 0.13 to 0.17 ps (largest 0.41 ps) at 2.2 mV of comparator noise, against the 2 ps of static error allowed. Attempt 2 also cut the decisions ignored after a DAC code, band or detector-mode change to 4, from 17 and 8. At 4 GHz the largest band-search swing in the model (165 mV) lay within 0.009 trim steps of its final value at the fifth decision with the fit of that time (206 mV and 0.014 steps with the present fit, Logic, Searches and votes), and on transistors the same steps settle within four updates at every corner (Band search settling). Both changes are in rtl/sequencer.sv and in the model together. With the comparator noise measured at the filter's common mode the worst case is 3.94 us at tt and 3.75 us at ss, and 4.03 us at ff, over the limit (``model.lock_time`` over the bench's cases with the fits of modelp/tt3, ss3 and ff2 and the noise of main/g1). The model bench on the committed tree then gave 3.88 us at tt and 4.032 us at ff (comparator noise 2.75 and 2.39 mV rms, run folders main/save3_tt and main/model_ff; tracking bandwidth 8.14 and 8.40 MHz, vdd_step_lock 1 at both). lock_time stays in signoff/pending with these two attempts.

Band search settling
   Band search ignores four decisions after a new code, band or detector mode, 16 ns at 4 GHz. Its two largest steps were run on transistors with the regulator deck's loads at 4 GHz (``HABQDLL_CORNER=CORNER python3 benches/ldo_step.py --band-steps`` on commit b3e6160, about 200 s of CPU a corner): code 121 to 6 in band 0, and band 0 to 1 at code 6 to 121. VREG came within 0.22 mV and the L to P2 delay of each cycle within 0.1 ps of their final values within 2.88, 2.87 and 3.83 updates at tt, ss and ff, and passed through the detector filter's two fitted poles (0.7 and 1.9 ns, the tt fit) within 3.39, 3.71 and 3.53 updates, leaving at most 0.060 ps at the first counted decision (3.36, 3.72 and 3.52 updates and 0.061 ps in the first runs of these steps, with poles of 1.4 and 1.5 ns). The slowest is VREG after the band switch at ss, a regulator tail of about 3 ns under the heavier band 1 load.

   These runs showed that every deck started with uic from a preset drifts. The DAC alone, started with uic from the line deck's preset, reproduces the drift: the reference amplifier's output W jumps from 577 to about 660 mV within 15 ns and creeps back, and T16 follows through its 1.6 us filter, so VREF rises by 10 to 80 uV/ns for over 100 ns. Started from its own operating point the DAC shows none. ngspice refuses .ic on the devices' internal nodes, which then start from 0 V under uic, the likely cause of the kick. The drift made the ff and tt band steps look slower than they are (11.5 and 15.3 ns), and it was the likely cause of the VREG drift at a held code after lock in the loop run, which the start forced from the probe's last point removed (Per-corner preset and stationary ends).

Model against transistors, the held decision
   The comparator is clocked by CKDIV, which the divider holds low while the reset is low. The StrongARM takes one decision at the start of the run, and its latch holds it until the first CKDIV rising edge after the release, where the logic takes it as its first decision. In the tt loop run with the logic's outputs at their reset values (band 1, preset code 30, trim 56) CMP went low within 20 ps and stayed low until the first rising edge at 3.228 ns, while the filter output stood at 44 to 50 mV, far above the comparator's threshold of about 19 mV. The logic took the held late decision and stepped from code 30 to 32, away from lock, and stepped down by 2 from the next update on. With every comparator node at 0 V the latch reads the sign of the threshold at the trim, and the trims of the loop runs (56, 58 and 54 at tt, ss and ff) lie below 64, so every run began with one step away from lock. The model took its first decision on the settled filter and stepped from 30 to 28, so at the same update the transistor loop was two codes further from lock, which cost it one more coarse step before its first reversal.

   Attempt 4: ``model.trajectory`` takes the held decision (``held_cmp``, v(CMP) at the first CKDIV rising edge after the release) before its first update. On the reset-output runs at tt and ff, recomputed from their waves, model_error_pct went from 27.4% to 21.2% at tt and from 18.8% to 13.7% at ff, and the codes of both loops agreed until the null.

   Attempt 5: two static terms were measured against the whole deck. The open-loop probe's L to P2 was 0.59 ps longer than the model's line at the probe's VREG at tt (78.74 against 78.15 ps, band 1, code 14) and 0.35 ps at ff, and the comparator threshold had been passed as table[trim] less table[64], which leaves out the comparator's own offset of -2.73 mV at code 64. The comparison now moves the model's line by the probe's difference (``line_offset_s``) and uses the absolute threshold. With both, on the same runs, model_error_pct was 18.4% at tt and 17.0% at ff. The largest differences left are in the dither after the first reversal, where one decision with under 1 mV of margin sends the two loops different ways, and at the end, where the deck's VREG still rises at a fixed code. The loop bench takes attempts 4 and 5 with its plain bridges; its own runs of them at tt, ss and ff are those of the CI sign-off run.

   The loop bench's own runs with attempts 4 and 5 and its plain bridges gave 26.54%, 21.92% and 28.71% at tt, ss and ff (sign-off run of commit 4efecf2 with eight jobs, run folder runs/ci_head). They stay above the reset-output runs' figures because the bridges hold every logic output at 0 V for the first 20 to 40 ps, which moves VREF and VREG by several millivolts for the whole run (Closed loop with the sequencer).

   Attempt 6: a start forced during an operating point from the open-loop probe's last point, with the logic's outputs at their reset values, so that the loop deck starts from the probe's steady state rather than from uic with the devices' internal nodes at 0 V (Band search settling), and the model's line moved onto the probe at the probe's code. It is in the loop bench (Per-corner preset and stationary ends, below) and gave 15.90%, 29.52% and 20.20% at tt, ss and ff (loop bench runs of the working tree before the change was committed, and the clean-clone CI run of commit 180be3e to the printed digit). At tt and ff the two trajectories now agree through the acquisition and the error is spread over the dither. At ss they agree to within 0.23 ps until the first reversal, and after it the transistor loop settles 0.3 to 0.5 ps early of the model's (-0.53 against -0.02 ps for eight updates), the offset of the whole deck's detector null against the fitted detector's that attempt 5 left at ss. No bench measures the whole deck's detector null apart from the loop run, so model_agreement stays in signoff/pending with these figures and six recorded attempts.

Per-corner preset and stationary ends
   The loop run's regulator preset carries the corner's own line current, and every slow node starts at its settled value. The open-loop probe records its last six periods with the regulator's currents (binary raw file), and the deck's VREG load is their mean over the last four (3.611 mA at tt at code 14). Every node of the IP then starts at the probe's last point, which ends on a whole period, with DAC and regulator from operating points at the preset code into a resistor that draws that load, forced during the operating point (.ic without uic). A held-code run of two updates, with the logic's outputs held at their reset levels, reads VREG over the last four periods before each update edge, prints the drift per update and names the node that moves most, and the loop run starts from its last point. ``code_median_distance_lsb`` (the largest distance of the last 16 codes from their median) replaces ``code_drift_lsb``, which read the dither, with the project row loop_stationary at most 1.

   .. list-table:: Loop bench with the per-corner preset (transistor-level schematic runs of the loop bench on the working tree before the change was committed; the clean-clone CI run of commit 180be3e gave every figure but the CPU again)
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - preset drift of VREG, mV an update (LSB)
        - -0.0054 (-0.0067)
        - -0.0051 (-0.0066)
        - -0.0060 (-0.0072)
      * - node that moves most in the held run, mV an update
        - FLP, +2.70
        - XRX.DXP, -3.08
        - FLP, +1.32
      * - code_median_distance_lsb (at most 1)
        - 1.0
        - 1.0
        - 0.5
      * - static_error_ps (at most 2)
        - 1.354
        - 1.248
        - 1.743
      * - model_error_pct (at most 20)
        - 15.90
        - 29.52
        - 20.20
      * - loop run CPU, s
        - 1059
        - 1001
        - 926
      * - loop bench CPU, s
        - 1550
        - 1454
        - 1432

   The nodes that move most are the detector filter's output, which the comparator reads only after the release, and at ss the receiver's input bias, which settles through its coupling capacitors; VREG itself moves by under 0.01 LSB an update at every corner, so the preset is the regulator's steady state. Every run shared the machine with three to five other simulations, which raises its CPU time.

   At ss the loop deck started from its operating point prints "time reversal (2.3e-11->2.16e-11) in Icarus Shim VPI" at 23 ps: ngspice rejected a time point after d_cosim had moved Icarus on, and Icarus cannot go back. Both times lie inside the reset, which holds until 3 ns, where the logic's outputs keep their reset values whatever Icarus's time, so nothing the analog side sees changes. The loop bench therefore takes out a reversal whose two times both lie before the release, says how many it took out, and fails on any other reversal or one whose times do not parse (tests/test_loop.py). A smaller first time step was not tried, since the rejection depends on the run's own steps and a rerun costs a whole loop run.

Model fault on the VDD-step row
   tests/faults/reference_output_diode.patch wires the gate of the window reference's output device to its own drain W in place of the amplifier output RG, a slip in a netlist line. The device becomes a diode from VDD, the amplifier no longer sets W, and VREF follows VDD: the model bench's reference step gives 1.66, 1.60 and 1.70 of relative VREF change per volt of VDD at tt, ss and ff, against 0.034, 0.163 and 0.025. The window itself moves by only -1.0, +2.5 and -2.1%. vdd_step_lock falls from 1 to 0 at every corner, every one of the six VDD-step cases losing LOCK, while lock_time and tracking_bw_mhz stay within their limits (model bench on a patched clone, run folders fault/clone). At ss the faulted window left one line point's delay moving by 0.53 ps over its last four cycles, over the band bench's 0.5 ps, and the bench stopped. A line deck whose delay still moves now runs again with 14 cycles, as a deck stopped by its time step runs again at 2 ps; the clean points move by at most 0.34 ps. A study of about 700 single slips in the regulator found none that fails the row at ff without wrecking the regulator, and the three model rows have no other robust lever.

Logic bench, range case and listed misses
   The logic bench now closes its loops around habqdll/params/tt.json, the committed tt fit, and says so on stderr. Sign-off runs each bench on its own, so it cannot read the model bench's fit of the same run, and the logic's rules do not depend on the transistor corner; ``python3 benches/model.py --check habqdll/params/tt.json`` compares the fit with fresh DAC and reference runs. The range case takes its input 10% above band 0's reach at the fit's corner (the frequency at which band 0's delay at code 121 is a quarter period, 5.168 GHz at tt, so 5.684 GHz), because the detector's timing offset alone moves band 0's flip about 5% above the reach. It raises ERROR without acquiring.

   input_at_4p2ghz_raises_error stays as a listed miss. Band 0 gives 48.05 ps at code 121 against a quarter period of 59.5 ps at 4.2 GHz, so band search accepts band 0 and the loop locks at code 42. Nothing the logic samples tells a 4.2 GHz input from one inside 2.5 to 4 GHz, since CKDIV is the input divided by 16. An ERROR there needs a measure of the input frequency against another clock, which the specification does not provide, and stopping band 0 short of its reach would weaken the band plan. No change of the logic was tried for it.

   swap_trim_on_a_timing_offset at +4 ps is repaired. With TRIM = V0 - (Vs - V0)/2 the normal null ended 1.37 trim steps from 90 degrees, because the swap search held the line at code 42 while the null of V0 lay at 41.07, which moved the swap flip by 0.89 steps. Four repairs were tried. The half rounded to nearest passed the case only because the search returned 97 where the flip lay at 96.95 (worst 1.83 steps in a model sweep over 2.5, 3.2 and 4 GHz and offsets of -6 to +6 ps). Searching the swap flip at both codes about the null, or the normal-mode flip Vn with a full 7-bit search, cost one more 7-bit search and 4.48 us of lock time at 2.5 GHz. The adopted rule searches Vn from V0 - 2 to V0 + 1 (2 bits, 8 decisions a bit) and sets TRIM to V0 - (Vs - Vn)/2, which takes the held code out of the result: the +4 and -4 ps cases land 0.37 steps off and the sweep's worst fell from 1.83 to 1.09 steps. What remains grows with the offset (0.37, 0.73 and 1.09 steps at +4, +5 and +6 ps), so it is not a rounding term, and its cause has not been traced. The rule is in rtl/sequencer.sv and in the model's logic together. The logic bench gave 25 passed and 1 failed with the fit committed before this round (run folder rtlb/after).

Logic bench with the measured comparator noise
   Around the regenerated tt fit, whose comparator noise is the measured 2.75 mV rms, the logic bench gave 18 passed and 8 failed (``python3 benches/rtl.py``, run folder main/rtl_check), against 25 and 1 with the assumed 0.5 mV. The nulls half a code from a range end in bands 0, 1 and 2 and at 126.5 in bands 1 and 2 lost LOCK about 100 to 120 times in 20,000 updates and moved band or state: the noise, as large as a one-code error at the filter, gives runs of eight outward decisions at a range end, which start a hand-over (design review DR6). The hold case expects every decision 1 LSB off the null to read late and saw 80%. The swap trim at -4 ps and the 4.2 GHz input also failed. These are listed misses, and no change of the logic has been tried for them yet: a hand-over rule that needs more than eight outward decisions, or a comparator with less noise (its input pair and the reset of its latch outputs carry most of it), are the candidates.

   Attempt 1 on these misses: the hand-over count went from 8 to 16 outward decisions (rtl/sequencer.sv HANDOVER_COUNT, the model's HANDOVER_UPDATES, and the cosim check's reference). The logic bench (``python3 benches/rtl.py`` at commit 15fa560 plus this change, logic under Verilator around the committed tt fit) then gave 23 passed and 3 failed: the five null_near_a_range_end cases held LOCK, band and state for 20,000 updates, and every recorded figure of the bench (cold start in 580 updates, dither spread 2 LSB, swap null steps, VDD-step excursions) is unchanged. The model's lock times, tracking bandwidth and VDD steps on the fits of the clean-clone CI run of commit 0d9739b are unchanged at tt, ss and ff. A real hand-over now waits 16 updates (80 ns at 3.2 GHz) instead of 8. With 16, a time-out in the harness case fell on the edge of a hand-over, which takes priority, and the count then passed the limit of 511 without firing; the time-out now compares with at least the limit, and the harness raised ERROR on update 1025 instead of 1024. The remaining misses are hold_off_the_null and swap_trim_on_a_timing_offset at -4 ps, which the comparator's noise sets, and input_at_4p2ghz_raises_error, which needs a measure of the input frequency that the logic does not have.

   Supply jitter and the ripple's phase (design review DR3). At 3.2 GHz the 200 MHz updates are locked to the 100 MHz ripple, so the loop's decisions could turn the ripple into code steps that depend on its phase. The loop model now starts the ripple (30 mV pk-pk, 100 MHz, comparator noise off as in the transistor run) in lock at 16 phases and reads the 90-degree tap's peak-to-peak error over three ripple periods after 5 ns (``model.ripple_phase_spread``). The spread over the phases, as a share of the largest, is the project row supply_jitter_ripple_phase (at most 10% at ss). The model bench at ss (``signoff sim signoff/habqdll.toml model --corner ss`` at commit 1f9fa39 plus this change) gave 0.242 ps pk-pk at every phase, a spread of 0.0005%, with LOCK held: the two decisions a ripple period read the ripple at opposite phases and never make the four equal decisions of a code step. The transistor figure (1.88 ps at the interpolator output) is mostly the direct VDD paths of the interpolator and its gates, which the model does not carry; over whole ripple periods their peak-to-peak does not depend on the phase. In the linear test plant with a pass-through VREG ripple, some phases do add a code step (0.4 ps), which tests/test_model.py keeps as the known answer of the measure.

   Lock time, attempt 3: acquire after band search now starts from the slow guard (code 6), where band search leaves the code, instead of the fast guard (code 121). The worst case of the lock time is the slowest input, 2.5 GHz, which band search finds last (band 3, three bands rejected) and whose null lies near the slow end of that band, 60 codes from code 121. In the model with the fits of the clean-clone CI run of commit 0d9739b the worst lock time went from 3.878, 3.753 and 4.032 µs to 3.712, 3.600 and 3.667 µs at tt, ss and ff; tracking bandwidth and the VDD-step excursions are unchanged, and nulls near code 121 now take up to about 60 updates longer (at most 3.56 µs at tt). The logic bench then gave 24 passed and 2 failed (swap_trim_on_a_timing_offset at -4 ps now passes, with 0.02 steps from the null), cold start in 527 updates against 580 and a dither spread of 1 LSB against 2. In the Icarus harness one noisy cold start (tests/test_rtl.py, 15% of decisions flipped within 3 trim codes of the threshold, seed 7) now lands DTRIM at 13 against 12: a majority of 8 with that flip rate is wrong about once in 20 votes near the threshold, and that case stays as a listed expected failure.

Logic bench around the resized detector
   The committed fits were made again after the detector was resized (Detector and calibration, Swap trim along the supply path). In the tt fit the detector's gain fell from 7.49 to 6.14 mV/ps, its timing offset went from +2.51 to +0.29 ps, the comparator's trim step from 2.31 to 2.00 mV and the test-mode output from −5.1 to −20.2 mV, and the comparator noise estimate is 2.44 mV rms. Around it the logic bench (``python3 benches/rtl.py``, the committed tt fit of commit 4aa801c) lists three misses of 26: hold_off_the_null (0.778 of the decisions 1 LSB off the null read late) and input_at_4p2ghz_raises_error as before, and harmonic_escape_from_the_longest_delay, which after the failed harmonic check is still in the check in band 3 at code 112. An intermediate fit with 12-fin mixer stacks listed five, and cold_start, harmonic_escape_from_the_longest_delay and swap_trim_on_a_timing_offset at +4 ps each passed there with one parameter of the earlier fit put back (the timing offset, the filter's time constants and the trim step). Each of these cases compares a search through the comparator's noise with the plant's noiseless answer within one code, so a change of the plant reshuffles which of them pass. The harmonic escape has not been analysed further and stays a listed miss (signoff/pending, logic_bench_failures).

Logic bench around the three-section filter
   With the third filter section the tt fit's time constants are 0.7 and 1.9 ns (from 0.5 and 1.1 ns), the gain 6.11 mV/ps, the trim step 1.97 mV and the comparator noise estimate 2.51 mV rms. Around it the logic bench (``python3 benches/rtl.py``, the committed tt fit of commit b3e6160, 207 s of CPU) lists three misses of 26. hold_off_the_null (0.771 of the decisions read late) and input_at_4p2ghz_raises_error miss as before, and harmonic_escape_from_the_longest_delay passes. cold_start now misses: its duty reference search ends at TRIM 62 where the plant gives 63, and the duty trim that follows at 21 where the plant, from its own reference, gives 18. One trim step of 1.97 mV is about 2.3 DTRIM codes at the fit's duty gain (2.85 mV/ps) and 0.295 ps a code, so the check's one code of tolerance cannot hold a reference one step off. With the comparator's noise off (the same fit with comparator_noise_v 0 through HABQDLL_MODEL_PARAMS, ``python3 benches/rtl.py --case cold_start``, 37 s of CPU) every trim comes within one code of the plant's, the duty reference at 63 and the duty trim at 18, and the case passes, so the miss is the noise of the bench's fixed seed in the 8-decision votes of the duty reference search. The case stays as a listed miss (signoff/pending, logic_bench_failures).

Band search at the top of the input range
   At ss, 105 C band search could take a 4 GHz input as above range and raise ERROR. Band search reads band 0's fast guard (code 121) before the swap trim, so the vote follows the offset-trimmed detector's null, and band 0 reaches only 0.85 ps past the quarter period there (band_fast_edge, clean-clone CI run of commit 1e1b721). At a cold start the reference made it worse: the regulator wait of 2048 updates is 8.19 us at 4 GHz, and the reference at code 121 was still about 38 LSB low on transistors when band search began.

   Two rows show the fault. The guard bench (``python3 benches/guard.py``, row guard_votes, both temperatures at every corner) runs the whole IP open-loop at band 0's fast guard at 4 GHz and at the slow guard of the band that holds 2.5 GHz in the committed fit. It reads the normal-mode level against the threshold that the offset trim sets, the mean of both test-mode levels read at the preset (band 0, code 121), and converts the difference to ps with the slope between the guard and a code four steps toward the middle of the range. The draws are the detector bench's front ends of seeds 1 to 12 (selector and mixer, normal mode and both test-mode configurations) at the guard's VREG, with the bench's 3.2 GHz drivers, each as a shift of its offset-trimmed null against the nominal detector's. A vote counts as wrong when it reads the wrong way or lies within half a trim step of the threshold, where the rounding of the offset trim decides. The comparator's noise is not included. The model bench's row cold_start_lock runs a cold start from reset at 2.5 and 4 GHz with the reference rising from 0 V (``model.cold_start``, seed 1).

   Guard bench on the circuit of commit e69bf10 (schematic; margins in ps, nominal and the least of the draws; 950 to 1220 s of CPU a point with four runs side by side):

   .. list-table::
      :header-rows: 1

      * - Point
        - Fast guard, nominal
        - Fast guard, least draw
        - Slow guard band
        - Slow guard, nominal
        - Slow guard, least draw
        - Wrong votes
      * - tt, -40 C
        - 12.048
        - 11.298
        - 3
        - 17.300
        - 15.338
        - 0
      * - tt, 105 C
        - 7.190
        - 6.559
        - 3
        - 22.114
        - 21.093
        - 0
      * - ss, -40 C
        - 5.008
        - 3.688
        - 2
        - 6.395
        - 3.582
        - 0
      * - ss, 105 C
        - -0.337
        - -1.121
        - 2
        - 13.767
        - 12.209
        - 9
      * - ff, -40 C
        - 24.366
        - 23.771
        - 3
        - 6.622
        - 5.410
        - 0
      * - ff, 105 C
        - 14.417
        - 13.918
        - 3
        - 9.176
        - 8.332
        - 0

   At ss, 105 C band 0 at code 121 sits 0.146 ps early of the quarter period, and the nominal detector's offset-trimmed null lies 0.483 ps early of it, 0.337 ps earlier than the tap. The draws move the null by -0.78 to +0.72 ps. The whole IP's slope there is 8.84 mV/ps against 5.95 mV/ps on the detector bench's drivers at 3.2 GHz. At tt, -40 C the 4 GHz runs stopped with "timestep too small" on the receiver's output at the loop bench's 4 ps step, so a run that stops that way runs again at 3 ps and then 2 ps.

   Fix of the cold start. WAIT counts in units of 64 updates, and its reset value of 128 gives 8192 updates, 32.8 us at 4 GHz (Start of the reference). cold_start_lock is then 1 at tt, ss and ff with the committed fits, and at ss 4 GHz locks in band 0 at code 113 (with 2048 updates it raised ERROR at 3.8, 3.9 and 4 GHz, model).

   Band 0's margin is not mended. Four sizings of the line's loads were tried (band bench at six points, interpolator bench at ff, model fits at tt, ss and ff, schematic), and none is adopted:

   #. Fixed load 686 fins: fast margin 4.15 ps at ss, 105 C, but the slow margin at ff, -40 C fell from 4.66 to 1.48 ps.
   #. Fixed load 686 fins and band 3 at 560 fins: every band row met (fast 4.07 ps at ss, 105 C, slow 5.18 ps at ff, -40 C, overlap at least 22.6%), but band 2 then gives 77.3 ps at the window bottom at ff, -40 C, below a quarter period at 3.2 GHz, and the interpolator bench moves to band 3 at 0.485 V, where its INL is 3.61 ps against 2.5 ps.
   #. Fixed load 680 fins and band 2 at 400 fins: every band row met (fast 4.40 ps at ss, 105 C, slow 4.88 ps at ff, -40 C, overlap at least 34.6%), interpolator INL 2.16 ps at ff, and no wrong vote at ss, 105 C (nominal margin 3.61 ps, least draw 2.83 ps), tt, -40 C and ff, -40 C. But the 3.2 GHz lock moves from band 1 at code 14 to band 2 at code 52 at tt and from band 0 at code 20 to band 1 at code 56 at ss. There the regulator's VDD rejection at DC is 0.073 rather than 0.027, the VDD-step excursion 1.56 ps, and supply_jitter_ripple_phase reads 26.5% against 10%. Around the new tt fit the logic bench lists five misses of 26: swap_trim_on_a_timing_offset at +4 ps (1.38 trim steps) and input_above_the_line_raises_error (its input, 10% above band 0's reach, is 6.02 GHz, above the model's 6 GHz) join the three listed ones.
   #. Fixed load 680 fins and band 1 at 386 fins, so that bands 1 to 3 keep their loads: every band row met (fast 4.42 ps at ss, 105 C, slow 4.23 ps at ff, -40 C, overlap at least 21.8%), and tt and ff keep their 3.2 GHz lock points. At ss the lock moves to band 1 at code 67 (VREG 0.476 V), where the regulator's VDD rejection at DC is 0.108, and LOCK drops in the VDD steps at 2.5 GHz and in the -35 mV steps at 3.2 and 4 GHz (vdd_step_lock 0).

   Band 0 spans about 20 ps from code 6 to code 121 at ss, 105 C, and 3.2 GHz sits at its code 20, so a band 0 that reaches 4 ps further at code 121 can no longer hold 3.2 GHz there, and the ss lock moves up into band 1, where the regulator's rejection is poorer. Note that supply_jitter_ripple_phase depends on the loop's dither state when the ripple starts: the fit of commit e69bf10 gives 0.00% with 600 and 601 updates before the ripple and 25.3% and 37.0% with 602 and 603, and the third sizing's fit 26.5% with 600 and under 0.03% with 601 to 603. A repair needs either a regulator with more loop gain at ss, so that a lock higher in band 1 holds its VDD steps, or a band plan that keeps 3.2 GHz low in a band at ss. guard_votes stays in signoff/pending.

Model detector from the whole IP
   Once the loop bench ran at the whole IP's trims (Detector and calibration), model_error_pct rose from 15.82%, 29.41% and 20.1% (clean-clone CI run of commit a8c05f3) to 37.23%, 39.04% and 36.63% at tt, ss and ff (clean-clone CI run of commit 1e1b721), over the 20% row at every corner. The transistor loop settled -0.40 to -0.66 ps from quadrature at tt, where the model settled +0.25 to +0.55 ps.

   Cause. The model's timing offset and DC offset were fitted on the detector bench, whose drivers give the nominal detector another null than the line's own taps (Swap trim along the supply path). At tt that fit put the normal null at +0.347 ps and the swapped null at -0.240 ps, where the whole IP's open-loop runs at the loop's lock estimate put them at -0.549 and -0.170 ps (loop bench at tt on the circuit of commit a356d49, band 1, codes 14 and 18, schematic). The model therefore locked about 0.9 ps late of the circuit, which alone is about 20% of the initial error.

   Fix. The model's detector nulls come from the whole IP, as the sequencer calibrates it: the six open-loop runs of the whole IP's calibration (normal and swapped two codes either side of the lock code, both test-mode configurations at it, ``calibration_runs`` in benches/detector_top.py). timing_offset_s and detector_offset_v give both nulls with the detector bench's gain. tmode_feedthrough_v is the part of the test-mode outputs that follows the ports. A new parameter, tmode_offset_v, is the test mode's own offset against the normal modes. It sets where the offset trim leaves the normal null, and the swap trim cannot see it, so the model's calibration now ends where the whole IP's does (-0.26 ps at tt in the model, against the whole IP's predicted residual of -0.34 ps with its trim codes). Gain, filter poles and output limit stay the detector bench's. The model bench makes these runs at its own lock code for the committed fits (``make model-params``), and the loop bench applies the same fit to its own whole-IP trims at its lock estimate before the comparison (``whole_ip_model``).

   Result. On the loop runs of the circuit of commit a356d49 (schematic, one corner a run, the comparison recomputed from the same waves and whole-IP runs), model_error_pct went from 37.15%, 38.92% and 36.71% with the detector bench's terms to 18.29%, 16.44% and 17.16% at tt, ss and ff. The two trajectories now agree through the acquisition, and the largest difference left is in the dither after the first reversal (-1.07 against -0.14 ps at one update at tt). In the clean-clone CI run of commit bf112e8 the loop bench gave 18.37% at tt; at ss and ff it passed its 90-minute time-out on a machine that ran every bench at about half speed, before the comparison (signoff/pending, run_cost), and the time-outs are now doubled.

   Second method. The closed transistor loop settled with a tap error of -0.523, -0.136 and -0.538 ps at tt, ss and ff, where the whole IP's open-loop normal null at the run's trim lies at -0.341, -0.134 and -0.506 ps (same runs). The model bench's own whole-IP runs at its lock code (codes 12 and 16 at tt) put the nulls at -0.411 and -0.144 ps, within 0.14 ps of the loop bench's at codes 14 and 18, because the null moves with VREG.

   What the model now shows. At ss (105 C) band 0 at code 121 at 4 GHz sits 0.774 ps early of the quarter period in the model and the offset-trimmed null 0.602 ps early, 0.17 ps of margin, under the comparator noise of 2.86 mV rms (0.32 ps at the gain of 8.86 mV/ps there). In the model bench's lock-time case at 4 GHz (seed 1) band search read band 0's fast guard late and raised ERROR (above range), so lock_time is not given at ss (model bench on the committed ss fit); the transistors read that vote late too (guard_votes, Band search at the top of the input range). The cold start at 4 GHz at ss locked with its own draws (band 0, code 115). Before this change the model's null lay 0.9 ps later and hid the margin. In the logic bench the tt fit's test-mode offset of +1.60 mV (0.81 of a trim step), which no trim removes, adds to the held-code error of the swap search, and swap_trim_on_a_timing_offset ends -1.60 and -1.23 trim steps from 90 degrees at +4 and -4 ps, over its one-step check; cold_start now passes (``python3 benches/rtl.py``, 26 cases, 4 listed misses).

   Cost. The whole-IP runs took 674.6 s of CPU in the model bench at tt (1407 s for the whole bench, on a machine running five other benches).

Run cost of the CI run
   The CI run of commit 4efecf2, with four sign-off jobs on eight cores, did not finish within its 120 minutes. A sign-off run of the same commit on a clean clone here, with eight jobs on the eight cores and nothing else running beside it (run folder runs/ci_head), had finished every bench but the loop's after 47 minutes and the loop bench after 67 minutes, and its faults ran after that. Its benches took about 166 minutes of CPU without the loop bench, and the loop bench 48.1, 52.4 and 55.6 minutes at tt, ss and ff (loop run 1829, 2072 and 2274 s, detector mismatch run 661, 692 and 689 s, model fit 360, 345 and 322 s), all raised by the load of eight jobs. The model bench took 637 to 708 s a corner, and the fault on vdd_step_lock runs it again at all three. About 300 minutes of CPU cannot end within 120 minutes on four jobs, so CI now runs one job a core: more jobs raise every bench's CPU time with the load, but the wall time is the limit that a landing must meet, and the CPU sum is printed with the job count at which it was measured. The plan's four jobs on eight cores stand again once the sum is under 180 minutes (run_cost in signoff/pending).

   Five changes shorten the run. None moved a figure by more than 0.012 ps (tt, against the sign-off run above: detector residual 1.197 to 1.209 ps, static error 1.440 to 1.452 ps; tap error -0.243 ps, untrimmed static error 11.702 ps and model_error_pct 26.54% unchanged; model bench lock time, tracking bandwidth, VDD step and rj_ps unchanged to the printed digit).

   - The loop bench's detector seeds run beside its loop run. The detector mismatch run is now a nominal stage (``detector.nominal_stage``: the nominal front, its comparator's bit probes and its final code), which gives the loop run its trim, and a seed stage (``detector.seed_stage``) that runs in a process of its own (``detector.start_seeds`` with ``ngspice.Beside``) while ngspice runs the loop deck. The nominal comparator's probes are searched in decks of their own, apart from the seeds'. The loop bench at tt then took 42 minutes of wall time beside the sign-off run above, against 55 for the same bench in it.
   - The detector's seed decks start Newton from the nominal deck's initial transient solution (.nodeset), stop at 3.76 ns, just after the last whole period that the fit reads, hold the comparator latches by .ic so the search clocks fall at 0.05 ns, and search each final code from four grid cells either side of its summed threshold, confirming the ends of that bracket. The detector mismatch run at tt took 518 s against 661 s (both beside other runs).
   - The loop bench's model fit leaves out the comparator noise, the duty gain and buffer term and the receiver's VDD sensitivity, which the loop's trajectory does not read (87 s at tt).
   - The model bench runs the random-jitter estimate in a process of its own beside the fit (``start_estimate`` in benches/model.py): 8.2 minutes of wall time at tt against 10.8.
   - The loop bench comes first in signoff/habqdll.toml, so its three corners start at once.

   The clean-clone CI run of commit 79c79bd (``.ci/run`` with an empty HOME, eight jobs on the eight cores, nothing else running for its first 40 minutes and two loop runs beside it after that) took 54 minutes of wall time, 53.3 of them in sign-off: the loop bench's three corners ended after about 46 minutes, and the faults took 521 s after them. Its CPU sum was 283.8 minutes at eight jobs over 38 bench runs, faults included, with the loop bench at 35.3, 36.4 and 37.6 minutes at tt, ss and ff (loop run 1381, 1492 and 1452 s, detector mismatch run 481, 465 and 514 s, model fit 218, 194 and 242 s) and the model bench at 10.4 to 11.9 minutes. Every loop and model figure equals the sign-off run of commit 4efecf2 at ss and ff, and at tt within the 0.012 ps given above.

   The clean-clone CI run of commit 8efeac4, which differs from 79c79bd only in its documents, ran alone on the eight cores: 41 minutes of wall time, 40.0 of them in sign-off (faults 553 s), and a CPU sum of 201.6 minutes at eight jobs, with the loop bench at 24.2, 25.8 and 28.0 minutes at tt, ss and ff (loop run 997, 1109 and 1200 s, detector mismatch run 286, 288 and 301 s, model fit 144, 125 and 147 s) and the model bench at 6.3 to 7.0 minutes a corner. Its figures equal those of 79c79bd.

   The clean-clone CI run of commit 99f04aa, alone on the eight cores, summed 194.9 minutes of CPU at eight jobs in 38 minutes of wall time, with the loop bench at 23.1, 24.6 and 26.7 minutes at tt, ss and ff. The changes below make the same measurements cheaper, and each but the first was measured against the code before it, side by side on the same machine, because the load of other runs moves a bench's CPU by up to 20%.

   .. list-table:: Run-cost changes after commit 99f04aa (transistor-level schematic runs at tt unless named)
      :header-rows: 1

      * - Change
        - Figures
        - CPU saved
      * - Loop bench: the start forced from the probe's last point and the held-code run (Per-corner preset and stationary ends)
        - new figures, given there
        - not a saving: not run side by side; the CI run of commit 180be3e gave loop runs of 1157, 1178 and 1190 s at tt, ss and ff against 947, 1053 and 1135 s in the run of commit 99f04aa, on a slower machine (below), and the held run adds 47 to 72 s a corner
      * - Model plant: single values interpolated and clipped in plain floats (``model.interp``, ``model.clip``, equal to numpy's to the bit, tests/test_model.py)
        - every model figure unchanged to the bit
        - 27.7 to 12.0 s for the model bench's figures, six model runs a CI run; the logic bench closes its loops around the same plant
      * - Band bench: each 4 GHz band's operating points solved only when band search reaches it
        - every waveform byte-identical at tt and ff, -40 C
        - 3.1 s at tt and 1.7 s at ff of 200 to 250 s a corner
      * - Receiver supply runs: the second starts Newton from the first's initial solution (.nodeset)
        - receiver_vdd_s_per_v moves by 8e-7 of itself, CK by under 20 nV
        - 1.5 to 2.5 s a model run
      * - Spacing bench: each seed's trimmed runs start from the end of its own first run, with 2 settling cycles against 5, and that run's state is written as a binary raw file
        - worst_error_ps 3.416 to 3.397 at tt, 3.442 to 3.435 at ss and 4.118 to 4.111 at ff, every other figure within 0.007 ps, every seed's trims and run count unchanged
        - 34 to 41 s a corner (paired runs at tt, 533 to 492 s and 510 to 475 s)
      * - Duty seeds: the seed deck's 24 channels start Newton from the nominal deck's initial solution, each under its own channel's node names (``duty.renamed_nodes``)
        - duty_mean_error_ps 0.129938 to 0.129939, every seed's reading within 4e-6 ps
        - duty_mismatch 412 to 195 s at tt (paired runs); the seed deck's operating point took about 180 s of gmin and source stepping, and takes 4.6 s
      * - Receiver VDD-step run at 2 ps in place of 1 ps, as the bench's other runs; cold start at ff at 3 ps in place of 2 ps (4 ps at ff and 5 ps at tt stop with "timestep too small" at CKIN_P)
        - rx_vdd_sensitivity_ps_per_mv 0.021638 to 0.021585 at ss, every other rx figure unchanged to its printed digit; cold start at ff: edge counts unchanged, grounded VREG peak 0.062414 to 0.061875 mV (0.85%)
        - rx at ss 208 to 168 s, cold start at ff 190 to 127 s (paired runs)
      * - Interpolator bench: each code held three periods in place of four, read on the one period after its two settling periods (the old window averaged the third and fourth edges, which agree within 0.006 ps); the line supply search no longer runs a band's fast end when its slow end is already faster than a quarter period
        - inl_ps 0.3011 to 0.3010 at tt, 1.1606 to 1.1567 at ss, unchanged at ff; min_step_ps within 0.006 ps; the search ends at the same band and VREG at every corner
        - 12 to 24% a corner (paired runs, for example 121 to 91 s at ff)
      * - The model plant's speed also serves the logic bench, which closes its loops around it
        - 18 passed and 8 listed misses, as before
        - 173 to 91 s

   Tried and not kept. Fewer line cycles in the band bench move band 3 at code 127 at ss, 105 C by 0.122 ps with one cycle less. A shorter second warm-up in the spacing bench, reused as its first nominal run, saved 19% at tt, but at ss it shifted the seeds' VREF by 0.01 mV, which took seed 3 (0.0027 ps above the 0.1 ps lock tolerance) from two runs to one and moved worst_error_ps by 0.090 ps. The detector deck of the model fit started from each channel's own operating point saved 11.7 s at tt and nothing at ff, and in the full fit it moved the filter's common mode by 43 nV and comparator_noise_v by 3.7%, so it was not taken. KLU in place of Sparse executed 4.9% more instructions on a band deck, and on the comparator's kick deck it saved 8 s but moved the latch outputs at the end of the run. noopiter halved the held noise decks of the jitter estimate at tt, and at ff one bias point then converged to a wrong solution.

   The psrr bench was left as it is: each code is a 32 ns transient at its 4 ps step limit, a 10 ns start in place of 12 ns moves the code-64 ripple by 0.42% for 6% of its CPU, and the DAC's 1.65 us filter drifts through any start that a short run can give. The clean-clone CI run of commit 180be3e (``.ci/run`` with an empty HOME, eight jobs on the eight cores, nothing else running) took 44 minutes of wall time, 43.3 of them in sign-off (faults 640 s), and summed 214.7 minutes of CPU, with the loop bench at 28.9, 29.0 and 30.1 minutes at tt, ss and ff (loop run 1157, 1178 and 1190 s at 6.6, 5.5 and 7.7 s a simulated ns, detector mismatch run 325, 334 and 348 s, model fit 169, 148 and 154 s, held-code run 54, 48 and 72 s), spacing 483, 462 and 517 s, duty_mismatch 184 s, the logic bench 98 s and the model bench 452, 403 and 433 s. Every figure of the loop, model, spacing, interpolator, duty and receiver benches equals the runs above. The benches whose work had not changed took more CPU than in the run of commit 99f04aa: the comparator 171.8 against 211.8 s over its three corners (23%), the psrr bench 8%, the duty bench 12%, the cold start at tt and ss 14%, the band bench 3%, and the loop run's CPU per simulated ns rose by 15 to 18% at the same deck. A second clean-clone CI run of commit 6090517, which changes only documents and the pending list, gave every row the same figure and summed 227.4 minutes in 45 minutes of wall time, with the comparator at 233.3 s and the loop bench at 31.6, 31.6 and 33.6 minutes. The machine was slower by more than this round's savings, so the sum cannot show them, and run_cost stays in signoff/pending with these runs' figures. The loop run itself is the largest part left: it is set by the 31 to 43 updates that the loop takes from a start 14 codes off until LOCK has held for 16, and a start nearer the lock would change the figures that the run is there to make.

   Commits bf112e8, 33bcdf7, ca74341, fecdb19 and fb09902, named below, were made on a line of work whose CI runs did not finish within 120 minutes, so they are not in the history; their changes came in together as commit 478faf7.

   The project's CI run of commit bf112e8 did not finish within its 120 minutes; its spec group alone took 5462 s. That commit added the model bench's six whole-IP runs (655 to 683 s of CPU a corner), which the planted fault reference_output_diode runs again at all three corners, because it reruns the model bench for vdd_step_lock. Under that fault the model bench stops at tt and ff in the comparator noise estimate (habqdll:faults:reference_output_diode in signoff/pending), and the whole-IP runs came before that stop. The fit then came to take its measurements shortest first: the whole-IP runs after the comparator noise, trim, duty and receiver runs, and the random-jitter estimate beside the whole-IP runs instead of beside the whole fit (the estimate now starts with the comparator noise, below). Every run and figure of the fit was unchanged, and a fit that stopped before the whole-IP runs paid for neither. Under the fault (model bench on a patched copy, schematic) the tt run now stops after 440 s of CPU, against 572 s with the whole-IP runs last but the estimate started with the fit; at ff it stops after 1418 s (1382 s in that second arrangement), because there the noise estimate's kick decks fail only after gmin and source stepping and take most of the run. The model bench at tt on the clean tree gives every parameter and figure of the committed tt fit (1437 s of CPU, 683 s of it in the whole-IP runs). The clean-clone CI run of commit 33bcdf7 exited 0 in 154 minutes on a machine that ran every bench at about half speed (obuf 4.2 to 4.8 s of CPU against 2.1 to 2.5 s), with its spec group in 6135 s and its faults in 2883 s after it. Each fault's own sign-off run goes one bench at a time, so that fault's model runs at tt, ss and ff (476, 1843 and 1443 s of CPU) run in series and are the run's tail, beside the flow fault (1481 s).

   The model fit runs its measurements side by side in a pool of ngspice processes, one thread each (``run_steps`` in benches/model.py, six at a time, or HABQDLL_MODEL_WORKERS on a shared machine). A run starts once the runs that it reads have passed, and waiting runs start in the order of a serial fit as workers come free. The DAC sweep, the reference step and the line decks come first. At the lock point follow the regulator, the detector's front and the duty and receiver runs, and the comparator noise and trim once the front has given its common mode. The random-jitter estimate starts in a process of its own together with the comparator noise, and the six whole-IP runs come last, all at once. Every line point runs in a deck and a folder of its own, because each point of a line deck starts from its own preset after ``reset`` and reads nothing of the points before it. A deck that runs again at 2 ps or with 14 cycles still runs whole, and its points join the pool as steps of their own in the deck's place in the serial order (``Expand``). After a failure no further run starts, the runs that a serial fit would have made later are killed, and the first failure in the serial order is raised. A script beside the bench that is stopped (``ngspice.Beside.stop``) takes its ngspice runs with it, which would otherwise run on to their end. With runs side by side, a part's CPU line ("model: line runs ... s of CPU") counts every run that ended while that part ran, so the parts overlap, and model_cpu_s is the bench's total.

   Under the fault reference_output_diode the fit at ss runs to its end, and its longest chain was the 3.2 GHz line deck run again with 14 cycles (band 2 at code 121 still moved by 0.54 ps), whose nine points took 89 s one after another, then the detector's front and the comparator noise, and last the random-jitter estimate, which took about 150 s against 82 to 97 s for each whole-IP run (first ss run of commit 478faf7 in the table below). The points of that deck now run side by side, and the estimate starts with the comparator noise. An earlier start is not taken, because at tt and ff the faulted fit stops in the comparator noise, and the estimate's CPU up to that stop is wasted. The whole-IP runs read only the lock band and code, but they still wait for every run at the lock point. Started at the lock point, they would share the cores with the front and the noise estimate and lengthen both, and under the fault at tt and ff they would be killed after about a minute each.

   .. list-table:: Model bench under the fault reference_output_diode on a patched copy (transistor-level schematic runs, HABQDLL_MODEL_WORKERS=4, at most four ngspice runs at once, on a machine shared with other jobs)
      :header-rows: 1

      * - Corner
        - Base commit 478faf7
        - Branch model-wall
      * - ss
        - 426.7, 472.0 and 420.6 s of wall time, 1074.7, 1061.1 and 959.4 s of CPU (three runs)
        - 341.8 and 356.4 s of wall time, 1087.0 and 1036.7 s of CPU (two runs)
      * - tt
        - 130.5 and 123.2 s of wall time, 307.9 and 298.3 s of CPU (two runs)
        - 122.2 s of wall time, 309.2 s of CPU

   CPU is that of the bench and every process below it, killed runs included. Other jobs loaded the machine throughout (load 3 to 30), so the wall time of one run varies by about 10%, and the last ss run of each column ran back to back with the other at a load of 20 to 30. With at most four ngspice runs at once, the whole-IP runs go four and then two at a time, and the estimate takes one of the four beside them. Both versions print the same figures under the fault, vdd_step_lock 0 at ss, and stop at tt with "the gain copies are not symmetric about the reference at the read time". The clean model bench at ss on branch model-wall (HABQDLL_MODEL_WORKERS=2, transistor-level schematic runs) gives every printed figure of a clean run of commit 478faf7 at ss but the CPU lines, and a model_params.json equal to that run's in every field but the generator. Both give every field of habqdll/params/ss_jitter.json. Against habqdll/params/ss.json both differ in the last digits of ten fields (reference_tau_s by 1.5e-9 of itself, reference_vdd_gain by 5e-10, the others by at most 3e-14), and every printed parameter line is unchanged.

   The kick deck of the comparator noise estimate now searches its operating point by dynamic gmin stepping alone (``KICK_SEARCH`` in benches/comparator.py: ``set dyngmin`` and ``optran 0 1 0 0 10u 0``, which keeps noopiter). Every clean kick deck converges there already. A deck that does not converge used to go on through true gmin stepping, source stepping and the transient operating point, which took about 17 minutes at ff under the fault reference_output_diode. The kick decks of the tt, ss and ff model runs of the CI run of commit 33bcdf7, run again with these lines, give raw files identical to the byte apart from the date.

   .. list-table:: Model bench with the fit side by side (transistor-level schematic runs)
      :header-rows: 1

      * - Run
        - Before
        - After
      * - Clean tree at tt, HABQDLL_MODEL_WORKERS=3 on a machine shared with other jobs
        - 1790 s of wall time, model_cpu_s 1600.9 s (CI run of commit 33bcdf7, under load)
        - 408 s of wall time, model_cpu_s 1023.8 s, cpu_total_s 1224.8 s
      * - Fault reference_output_diode at ff on a patched copy, HABQDLL_MODEL_WORKERS=4, same machine
        - 1334 s of wall time, cpu_total_s 1299.9 s (serial fit)
        - 259 s of wall time, cpu_total_s 712.0 s

   The clean run at tt gives every field of habqdll/params/tt.json and tt_jitter.json but the generator, and every printed figure of the CI run of commit 33bcdf7 but the CPU lines. Under the fault both runs stop with "kicks: ngspice exit 1", as in that CI run. The loop bench's lean fit at tt (HABQDLL_MODEL_WORKERS=3) took 268 s of wall time and equals the loop_model fit of that CI run in every field.

   The loop bench runs the whole IP's six calibration runs at its lock estimate beside the detector bench's nominal stage, in a process of their own (``detector_top.start_calibration``), because they read nothing of it, and all six at once (``detector_top.WORKERS``). The model fit's whole-IP runs take the same six-wide pool. In the clean-clone CI run of commit 33bcdf7 the loop bench at ff spent 5 minutes of wall time in the nominal stage and then 11 minutes in the whole-IP runs, four and then two at a time. Run alone at tt on band 1 around code 16, the six runs in their own process gave the levels of that CI run's loop bench to the printed digit (-6.317 and +1.768 mV normal, -4.755 and +4.436 mV swapped, -15.832 and +15.715 mV in test mode) in 260 s of wall time and 929 s of CPU. Their CPU is counted in that process and printed as cpu_whole_ip_trims_s.

   The clean-clone CI run of commit fecdb19 (``.ci/run`` with an empty HOME) ran nine sign-off jobs on the eight cores, so that the loop bench's three corners start with the band bench's six points, and every bench but the loop at nice 10 (signoff/habqdll.toml), because the model fit's and the guard bench's own pools had held the load at 14 to 18 and the loop runs, the longest chain, at about two thirds of a core. It took 111 minutes, 108.0 of them in sign-off: the spec group 5454 s and the faults 1026 s after it. The loop bench took 46 to 52 minutes of wall time a corner against 89 to 95 in the run of commit 33bcdf7, with every loop and model figure unchanged (model_error_pct 18.37, 16.32 and 17.08% at tt, ss and ff, lock_time 3.7248 us at tt). Under the fault reference_output_diode the model bench took 198, 623 and 202 s of wall time at tt, ss and ff against 476, 960 and 1445 s. The CPU sum was 787.6 minutes over 46 bench runs. At nice 10 the band bench's 2.5 GHz deck, started beside the loop runs, passed its 20-minute time-out at every point, so that run gave no band figure, and the band bench runs at nice 0 again. The spec group is now bound by its CPU sum on eight cores.

   The project's CI run of commit fb09902, which put the band bench back at nice 0, did not finish within its 120 minutes on the landing machine: sign-off took 117.7 minutes (faults 1286 s) and summed 849.9 minutes of CPU, and ``make test`` was stopped at 76%. signoff queues its bench runs in the order of the rows that first name them, the specification's rows first, so the guard bench's six points (1829 to 2459 s of CPU each in that run) were queued 34th to 39th, behind every short bench, and ended the spec group. The guard_votes and duty_mean_error rows now come first among the project's rows (signoff/habqdll.toml), so the guard points and the duty seeds follow the flow bench and the short benches fill the cores at the end. ``make test`` runs beside sign-off at nice 10 and prints its log after it (``.ci/run``), because it takes about 1.6 minutes of one core alone.

   The model bench and the loop bench's lean fit make the same 35 ngspice runs at a corner. The fit therefore runs its decks through a cache of ngspice runs that the processes of one tree share (habqdll/deck_cache.py, entered by ``ngspice.cached`` in ``fit_for_corner``). A run is keyed by its deck text with the run folder's path taken out, its run name, the content of every file that the deck includes (recursively, without full-line comments, because signoff's netlist names its bench in its first line), every other file of the run folder that the deck names, the .spiceinit files with the OSDI models they load, and ngspice's version and binary. The first process to reach a key holds a lock file with its pid, runs the deck and publishes every file that the run wrote in its folder, with the measures, by renaming a finished folder to build/deck_cache/KEY. A process that reaches the same key takes those files under the same names and the same measures with no CPU for the run, after waiting for the holder where the run is still going, for at most its own time-out. A failed run is never stored. A waiter whose holder has died, or whose holder's run failed, runs the deck itself, and an entry without a readable manifest or with a changed file is set aside and run again. A deck that reads files the key cannot follow (``load``, ``source``, d_cosim and the like) runs uncached, and so do the whole IP's runs, which no other fit makes. Each bench prints how many of its fit runs came from the cache (``model: 25 of 49 fit runs from the deck cache``). A copy of the tree that signoff makes for a planted fault has a cache of its own. Note that the model bench runs at nice 10 under sign-off, so a loop bench that reached a shared run second would wait for it at that priority. signoff queues the loop bench's corners before the model bench's, so in the clean-clone CI run of commit 5318a90 the loop bench made its 35 runs first and the model bench took 35 of its 49 fit runs from the cache at every corner.

   .. list-table:: Model fits through the deck cache (transistor-level schematic runs at tt, branch deck-cache on commit 478faf7, ``fit_for_corner`` from ``python3 -c`` with HABQDLL_MODEL_WORKERS=3 and the whole-IP pool at 3, on a machine shared with other jobs)
      :header-rows: 1

      * - Run
        - Fit runs from the cache
        - CPU (cpu_total_s)
        - Wall time
      * - Lean fit alone, cold cache
        - 0 of 35
        - 243.1 s
        - 124 s
      * - Full fit alone, cold cache
        - 0 of 49
        - 757.1 s
        - 294 s
      * - Full and lean fit started together, cold cache
        - 25 of 49 and 10 of 35
        - 629.5 and 115.7 s
        - 263 and 100 s
      * - Lean fit, warm cache
        - 35 of 35
        - 7.6 s
        - 6 s

   Started together, the two fits made each of the 35 shared runs once and took 745.2 s of CPU against 1000.2 s run apart. Every lean run is one of the full fit's, because the lean fit reaches the same lock point (band 1, code step 14 to 18, VREG 0.4458 V). The lean fit's model_params.json is identical to the byte in the cold, shared and warm runs, and so is the full fit's alone and shared.

   The clean-clone CI run of commit 5318a90 (``.ci/run`` with an empty HOME, nine jobs on the eight cores) exited 0 with SIGNOFF OPEN in 73 minutes, 73.3 of them in sign-off: the spec group took 3825 s and the faults 572 s after it. It summed 453.9 minutes of CPU over 46 bench runs, with the loop bench at 2977 to 3252 s a corner and 38 to 42 minutes of wall time, and the loop figures of the clean-clone CI run of commit fecdb19 (model_error_pct 18.37, 16.32 and 17.08% at tt, ss and ff, static_error 1.198, 1.133 and 1.312 ps, static_error_second_draws 1.635, 1.396 and 1.464 ps). The guard bench's points started 42 to 45 minutes into the run and ended by 61 minutes, beside the flow bench (41 to 62 minutes). ``make test`` ended within the sign-off run. The machine ran 1.65 to 1.9 times as fast as in the project's CI run of commit fb09902 (obuf 2.3 to 2.9 s of CPU against 3.7 to 5.3 s, the loop bench 2977 to 3252 s against 4893 to 5495 s), so the sums of the two runs cannot be compared directly, and on a machine of that speed this tree's CI would take about 110 to 125 minutes. The clean-clone CI run of commit e22edf2, which adds the model fit's shorter chain, gave the same figures and verdicts in 75 minutes, 75.2 of them in sign-off (spec group 3943 s, faults 570 s), on a machine about a fifth slower than the run of commit 5318a90 (obuf 2.8 to 3.7 s of CPU, 557.2 minutes in all). Under the fault reference_output_diode its model runs took 402.2, 1062.1 and 364.8 s of CPU at tt, ss and ff, and the faults ended in 570 s against 572 s on the faster machine.

   Two findings of this work are open. The band bench's slow codes are not settled to 0.05 ps after 12 cycles from their uic start: band 3 at code 6, tt, -40 C reads 115.81 ps, 116.00 ps after 40 cycles and 116.32 ps from a full operating point, so slow_margin_ps reads about 0.5 ps low, on the safe side (band_slow_settling in signoff/pending). The comparator noise estimate is not smooth in the filter's common mode: at the tt fit's 0.188631622 V it gives 2.754 mV, at 3 nV more the check on the gain copies' symmetry stops it, and at 10 and 43 nV more it gives 2.850 and 2.855 mV, so a change upstream of a few nanovolts can move comparator_noise_v by 4% or stop the model bench (comparator_noise_smoothness in signoff/pending).

Doubled wire loads
------------------

No analog layout is drawn, so every local net of the IP carries an estimated wire load of cwire (0.15 fF at every corner). ``make wireloads`` runs every transistor bench of signoff/habqdll.toml with cwire doubled to 0.3 fF and sets each row's figure and margin beside those of a nominal signoff run. The benches run outside signoff on the project's own corner header (HABQDLL_CORNER and HABQDLL_CWIRE, and HABQDLL_TEMP for the band bench) at the corners and temperatures at which their rows are judged. That gives 31 runs: loop, model, spacing, pi, comparator, duty and coldstart at tt, ss and ff, band at every corner at -40 and 105 C, psrr at tt and ss, rx at ss and the duty seeds at tt. Each run's output is kept in build/wireloads/logs and the table is written to build/wireloads/table.rst and to stdout.

The nominal figures come from the report.json of a signoff run (NOMINAL) and, corner by corner, from the values.csv of the same run (NOMINAL_VALUES, by default spec/values.csv beside the report), whose worst value of each row must equal the report's. A bench that exits with an error, a figure that is not printed, a garbled figure line and a row missing from the nominal report are written in the table's note column, and the target then exits 1 after the whole table has been written.

Runs start longest first. The loop and model benches start a second process of their own (the detector seeds and the jitter estimate), so the job limit (JOBS) counts ngspice processes rather than benches. While more than JOBS run, the ngspice runs started last are stopped (SIGSTOP), and they are continued oldest first once there is room. A bench between two ngspice runs counts as one process. ``--keep`` reuses the logs of runs that ended with status 0, and ``--adopt RUN=PID`` takes over a run from an earlier, stopped process of the script.

Results
^^^^^^^

The table below was made by ``make wireloads JOBS=3 NOMINAL=... NOMINAL_VALUES=...`` on the benches and netlists of commit 9b29eca (only scripts/wireloads.py, the Makefile and documents changed beside them) and compares them with the clean-clone CI run of commit 0d9739b, from which commit 9b29eca differs only in the corner overrides of habqdll/ngspice.py. Every figure on both sides comes from transistor-level schematic runs in ngspice, with the loop model fitted to them for the model bench's rows. The 31 runs summed 190.4 minutes of CPU (loop 1794, 1772 and 1708 s at ff, ss and tt, spacing 482 to 525 s, model 402 to 450 s a corner) at a load average of 6 to 11 on eight cores, of which these runs made three.

Every row that passes at nominal still passes with doubled loads, with three exceptions:

- static_error at ff is not printed. The loop bench's detector mismatch run stops because one seed's swap search target (-83.28 mV) lies below the comparator trim range (-78.52 to 114.45 mV). The nominal detector's swap flip moves from code 81 to 98 at ff and from 74 to 82 at ss, and at ss static_error rises from 1.248 to 1.963 ps, 0.037 ps inside its limit. static_error_untrimmed at ff is missing for the same reason.
- comparator_decision_held and comparator_trim_monotonic at ff are not printed, because the comparator bench exits with an error. A deck of its threshold search has no operating point (gmin and source stepping fail at the initial time point, at the bench's six time steps and at 2, 1 and 0.5 ps). The same deck fails with the nominal 0.15 fF as well, so the doubled load only moved the bisection onto inputs (comparator M0 at 279.7 and 220.3 mV) where the testbench's start fails. The start has since been repaired (Comparator start, below), and both rows pass at ff with doubled loads.
- pi_inl_stretch at ss fails (1.973 ps against 1.5 ps, 1.157 ps at nominal). pi_inl itself keeps 0.53 ps of margin there, and the interpolator's INL also rises at tt (0.301 to 0.914 ps) but falls at ff (2.158 to 1.221 ps).

The rows that already fail at nominal fail with doubled loads too: model_agreement at ss, tap_spacing, random_jitter, regulator_ripple_top, regulator_ripple_mid at ss, receiver_vdd_sensitivity and supply_jitter_ckout. Of these, random_jitter at ss (1.862 to 2.167 ps) and supply_jitter_ckout (5.229 to 5.760 ps) move furthest. The margins that shrink most among the passing rows are lock_time at tt (0.122 to 0.058 us), duty_mean_error (0.170 to 0.034 ps) and band_fast_edge at ss, 105 C (0.875 to 0.635 ps). lock_time at ff (4.032 to 3.994 us), model_agreement at ff and pi_inl_stretch at ff pass with doubled loads and fail at nominal. The other band rows and the cold start, duty polarity, lock, tracking and VDD-step rows move little.

The failures with doubled loads are in signoff/pending under wireload_static_error and wireload_pi_inl_stretch.


Row                        Corner       Limit                 Doubled  Margin    Nominal  Margin    Note
band_fast_edge             tt temp=-40  at least 0 ps         17.34    17.34     17.36    17.36     --
band_fast_edge             tt temp=105  at least 0 ps         11.47    11.47     11.57    11.57     --
band_fast_edge             ss temp=-40  at least 0 ps         8.589    8.589     8.553    8.553     --
band_fast_edge             ss temp=105  at least 0 ps         0.635    0.635     0.875    0.875     --
band_fast_edge             ff temp=-40  at least 0 ps         23.56    23.56     23.58    23.58     --
band_fast_edge             ff temp=105  at least 0 ps         18.68    18.68     19       19        --
band_slow_edge             tt temp=-40  at least 0 ps         16.11    16.11     15.81    15.81     --
band_slow_edge             tt temp=105  at least 0 ps         20.71    20.71     20.45    20.45     --
band_slow_edge             ss temp=-40  at least 0 ps         25.52    25.52     25.24    25.24     --
band_slow_edge             ss temp=105  at least 0 ps         36.99    36.99     36.66    36.66     --
band_slow_edge             ff temp=-40  at least 0 ps         4.882    4.882     4.651    4.651     --
band_slow_edge             ff temp=105  at least 0 ps         7.368    7.368     7.238    7.238     --
band_overlap               tt temp=-40  at least 10 %         70.28    60.28     70.48    60.48     --
band_overlap               tt temp=105  at least 10 %         39.5     29.5      39.03    29.03     --
band_overlap               ss temp=-40  at least 10 %         81.03    71.03     80.78    70.78     --
band_overlap               ss temp=105  at least 10 %         34.88    24.88     35.08    25.08     --
band_overlap               ff temp=-40  at least 10 %         63.75    53.75     63.4     53.4      --
band_overlap               ff temp=105  at least 10 %         37.62    27.62     37.27    27.27     --
lock_typical               tt           at least 1            1        0         1        0         --
lock_corners               tt           at least 1            1        0         1        0         --
lock_corners               ss           at least 1            1        0         1        0         --
lock_corners               ff           at least 1            1        0         1        0         --
static_error               tt           at most 2 ps          1.365    0.635     1.354    0.646     --
static_error               ss           at most 2 ps          1.963    0.037     1.248    0.752     --
static_error               ff           at most 2 ps          --       --        1.743    0.257     static_error_ps not printed
static_error_untrimmed     tt           none                  13.97    --        11.73    --        stretch
static_error_untrimmed     ss           none                  14.11    --        12.01    --        stretch
static_error_untrimmed     ff           none                  --       --        11.21    --        static_error_untrimmed_ps not printed, stretch
supply_jitter              ss           at most 4 ps pk-pk    1.978    2.022     1.881    2.119     --
supply_jitter_stretch      ss           at most 2.5 ps pk-pk  1.978    0.522     1.881    0.619     stretch
power                      tt           at most 6 mW          3.474    2.526     3.446    2.554     --
model_agreement            tt           at most 20 %          11.45    8.55      15.9     4.1       --
model_agreement            ss           at most 20 %          26.18    -6.18     29.52    -9.52     fails at both
model_agreement            ff           at most 20 %          9.54     10.46     20.2     -0.2      fails at nominal only
tap_spacing                tt           at most 3 ps          3.111    -0.111    3.397    -0.397    fails at both
tap_spacing                ss           at most 3 ps          3.42     -0.42     3.435    -0.435    fails at both
tap_spacing                ff           at most 3 ps          4.076    -1.076    4.111    -1.111    fails at both
pi_inl                     tt           at most 2.5 ps        0.9135   1.587     0.301    2.199     --
pi_inl                     ss           at most 2.5 ps        1.973    0.5268    1.157    1.343     --
pi_inl                     ff           at most 2.5 ps        1.221    1.279     2.158    0.3425    --
pi_inl_stretch             tt           at most 1.5 ps        0.9135   0.5865    0.301    1.199     stretch
pi_inl_stretch             ss           at most 1.5 ps        1.973    -0.4732   1.157    0.3433    fails with doubled loads only, stretch
pi_inl_stretch             ff           at most 1.5 ps        1.221    0.2794    2.158    -0.6575   fails at nominal only, stretch
pi_monotonic               tt           at least 0 ps         2.169    2.169     2.314    2.314     --
pi_monotonic               ss           at least 0 ps         2.152    2.152     2.273    2.273     --
pi_monotonic               ff           at least 0 ps         1.982    1.982     1.796    1.796     --
lock_time                  tt           at most 4 us          3.942    0.0576    3.878    0.1216    --
lock_time                  ss           at most 4 us          3.808    0.192     3.753    0.247     --
lock_time                  ff           at most 4 us          3.994    0.0064    4.032    -0.032    fails at nominal only
random_jitter              tt           at most 0.5 ps rms    1.717    -1.217    1.679    -1.179    fails at both
random_jitter              ss           at most 0.5 ps rms    2.167    -1.667    1.862    -1.362    fails at both
random_jitter              ff           at most 0.5 ps rms    1.27     -0.7704   1.449    -0.9487   fails at both
regulator_ripple_top       tt           at most 1 mV pk-pk    1.597    -0.597    1.581    -0.581    fails at both
regulator_ripple_top       ss           at most 1 mV pk-pk    4.478    -3.478    4.463    -3.463    fails at both
regulator_ripple_mid       tt           at most 1 mV pk-pk    0.6763   0.3237    0.6705   0.3295    --
regulator_ripple_mid       ss           at most 1 mV pk-pk    1.382    -0.382    1.375    -0.375    fails at both
regulator_ripple_bottom    tt           at most 1 mV pk-pk    0.5458   0.4542    0.5436   0.4564    --
regulator_ripple_bottom    ss           at most 1 mV pk-pk    0.7751   0.2249    0.7738   0.2262    --
receiver_vdd_sensitivity   ss           at most 0.02 ps/mV    0.02232  -0.00232  0.02158  -0.00158  fails at both
comparator_decision_held   tt           at least 1            1        0         1        0         --
comparator_decision_held   ss           at least 1            1        0         1        0         --
comparator_decision_held   ff           at least 1            --       --        1        0         bench exited with 1
cold_start                 tt           at least 1            1        0         1        0         --
cold_start                 ss           at least 1            1        0         1        0         --
cold_start                 ff           at least 1            1        0         1        0         --
band_unworking_points      tt temp=-40  at most 0             0        0         0        0         --
band_unworking_points      tt temp=105  at most 0             0        0         0        0         --
band_unworking_points      ss temp=-40  at most 0             0        0         0        0         --
band_unworking_points      ss temp=105  at most 0             0        0         0        0         --
band_unworking_points      ff temp=-40  at most 0             0        0         0        0         --
band_unworking_points      ff temp=105  at most 0             0        0         0        0         --
comparator_trim_monotonic  tt           at least 1            1        0         1        0         --
comparator_trim_monotonic  ss           at least 1            1        0         1        0         --
comparator_trim_monotonic  ff           at least 1            --       --        1        0         bench exited with 1
duty_polarity              tt           at least 1            1        0         1        0         --
duty_polarity              ss           at least 1            1        0         1        0         --
duty_polarity              ff           at least 1            1        0         1        0         --
duty_mean_error            tt           at most 0.3 ps        0.266    0.034     0.13     0.17      --
tracking_bandwidth         tt           at most 10 MHz        8.268    1.732     8.143    1.857     --
tracking_bandwidth         ss           at most 10 MHz        8.268    1.732     8.174    1.826     --
tracking_bandwidth         ff           at most 10 MHz        8.492    1.508     8.395    1.605     --
vdd_step_lock              tt           at least 1            1        0         1        0         --
vdd_step_lock              ss           at least 1            1        0         1        0         --
vdd_step_lock              ff           at least 1            1        0         1        0         --
loop_stationary            tt           at most 1 LSB         0.5      0.5       1        0         --
loop_stationary            ss           at most 1 LSB         1        0         1        0         --
loop_stationary            ff           at most 1 LSB         0.5      0.5       0.5      0.5       --
supply_jitter_ckout        ss           at most 4 ps pk-pk    5.76     -1.76     5.229    -1.229    fails at both

Comparator start
^^^^^^^^^^^^^^^^

The comparator's output is a nand latch, which holds either state while the comparator is in reset, and the search deck only gave it a nodeset (Q low). In every run, at every corner and at nominal load too, the operating point ended on the latch's metastable point instead, with Q and QB both near VDD/2 (0.348, 0.339 and 0.359 V at tt, ss and ff in both decks of the CI run of commit 0d9739b), and each latch fell to one side or the other about 0.1 ns into the run. On some input pairs at ff the solver's path from the nodeset towards that point met a singular matrix, and no homotopy got through. The failing deck of the string-built bench (commit 9b29eca) fails the same way with 0.15 fF and runs when the nodeset is replaced, and the deck under benches/ runs the same inputs at 0.15 and 0.3 fF.

Both comparator decks (comparator_search.sp and comparator_stable.sp) now hold Q low and QB at VDD during the operating point (``.ic`` without uic), and the latch keeps that state up to the first decision. Every figure that the comparator bench prints at tt, ss and ff at nominal load is the same to its last digit as before the change (``HABQDLL_CORNER=CORNER python3 benches/comparator.py`` on commit 69203d1 before and after, schematic). With every wire load doubled, ``HABQDLL_CORNER=ff HABQDLL_CWIRE=3e-16 python3 benches/comparator.py`` now gives:

.. list-table::
   :header-rows: 1

   * - Figure (comparator bench at ff, schematic)
     - cwire 0.3 fF
     - cwire 0.15 fF
   * - decision held across every update (comparator_decision_held)
     - 1
     - 1
   * - thresholds fall over codes 0, 31, 32, 63, 64, 65, 95, 96, 127 (comparator_trim_monotonic)
     - 1
     - 1
   * - threshold at trim code 64 (mV)
     - −1.957
     - −1.154
   * - smallest carry step (mV)
     - 2.427
     - 1.829
   * - largest step (mV)
     - 3.896
     - 2.290
   * - range about code 64 (mV)
     - −57.46 to +61.35
     - −71.33 to +73.61
   * - slowest resolve after a 1 mV overdrive (ps)
     - 100.9
     - 91.7
   * - CPU (s)
     - 59.1
     - 66.9

The detector's and the noise estimate's comparator decks are built in Python by comparator.comparator and still start from the nodeset, so their latches also start at the metastable point. They run with a 10 GOhm shunt on every node and have not failed, and a change there would move the loop bench's figures, so they are left as they are.
Crossings
---------

The sign-off corners move devices, temperature, supply and the passives together. Four crossing points move them apart, so that a block which depends on one of them against another is seen at the combination that hurts it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - VDD
     - R and C
   * - ss_cold
     - ss
     - -40 C
     - 0.665 V
     - +20%
   * - ff_hot_low_vdd
     - ff
     - 105 C
     - 0.665 V
     - -20%
   * - ss_rc_low
     - ss
     - 105 C
     - 0.665 V
     - -20%
   * - ff_rc_high
     - ff
     - -40 C
     - 0.735 V
     - +20%

Note that ss_cold is the ss corner's own supply and passives at -40 C. The band bench already runs there in sign-off, and its figures at ss_cold equal those of sign-off, but every other bench runs at ss only at 105 C.

``make crossings JOBS=2`` (scripts/crossings.py) runs each block's shortest bench at every crossing outside sign-off, through HABQDLL_CORNER, HABQDLL_TEMP, HABQDLL_VDD, HABQDLL_RFAC and HABQDLL_CFAC, with at most JOBS benches at a time. Every printed figure is compared with each row of signoff/habqdll.limits.toml and signoff/habqdll.toml that limits it, whatever corners sign-off restricts the row to, and the restriction is named beside the result. A bench that stops, prints a line that is not a figure or leaves out a limited figure is a failure in the table, with the first line of its error. A missed stretch row is marked but does not fail the target. The table goes to stdout and to build/crossings/table.rst, the benches' output to build/crossings/logs/, and the target exits non-zero after writing the whole table if any row missed or any bench failed.

Bench choice
   The shortest bench of each block was taken from the CPU times of the clean-clone CI run of commit 0d9739b (eight jobs on eight cores) and, for the benches that CI does not run, from runs at tt at commit 9b29eca made two at a time beside other simulations. A bench that covers several blocks counts once. The band bench is no block's shortest, but it alone measures the locked range rows, so it runs as well.

   .. list-table::
      :header-rows: 1

      * - Blocks
        - Bench
        - CPU at tt (s)
        - Longer benches of the same blocks (s)
      * - obuf, lvlup
        - obuf
        - 3.9 (standalone)
        - pi 121.8
      * - flsamp
        - flsamp
        - 16.0 (standalone, the bench fails, below)
        - pi 121.8
      * - dsel, mixer, lpf, sacomp
        - duty
        - 38.0
        - comparator 80.1
      * - rdac, ldo
        - rdac
        - 39.5 (standalone)
        - coldstart 110.9 (ldo disabled), psrr 211.0, ldo_step stopped after 240
      * - rx, dstage, div16
        - coldstart
        - 110.9
        - div16 164.3 (standalone), rx 195.8 (at ss)
      * - pislice
        - pi
        - 121.8
        - spacing 570.4
      * - (range rows)
        - band
        - 252.4 at -40 C, 243.2 at 105 C
        -

   The rows of the rx, comparator, psrr, spacing, duty_mismatch, loop and model benches are therefore not checked at the crossings.

Results
   The table below comes from ``make crossings JOBS=2`` at commit 9b29eca with the crossing script and the bench mends below, on transistor-level schematics. No figure comes from the model. The run summed 2479 s of CPU over its 28 bench runs, two at a time beside other simulations (load average 4 to 8 on eight cores). A limit is shown for every figure that a row limits, with the row's name. Sign-off checks pi_inl, pi_monotonic and cold_start at tt, ss (105 C) and ff (-40 C), duty_polarity at every corner and the band rows at -40 and 105 C of every corner.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Figure
        - Limit (row)
        - ss_cold
        - ff_hot_low_vdd
        - ss_rc_low
        - ff_rc_high
      * - obuf
        - obuf_delay_ps_vreg_low
        -
        - 74.41
        - 45.9
        - 69.39
        - 50.57
      * - obuf
        - obuf_duty_error_pct_vreg_low
        -
        - 6.781
        - 5.955
        - 8.449
        - 2.784
      * - obuf
        - obuf_swing_v_vreg_low
        -
        - 0.6733
        - 0.6736
        - 0.6673
        - 0.747
      * - obuf
        - obuf_delay_ps_vreg_vdd
        -
        - 46.78
        - 35.99
        - 54.74
        - 28.2
      * - obuf
        - obuf_duty_error_pct_vreg_vdd
        -
        - 6.231
        - 5.066
        - 6.55
        - 4.154
      * - obuf
        - obuf_swing_v_vreg_vdd
        -
        - 0.6735
        - 0.6737
        - 0.6681
        - 0.7471
      * - obuf
        - obuf_ok
        -
        - 1
        - 1
        - 1
        - 1
      * - flsamp
        - flsamp_true_ok
        -
        - failed to run
        - 1
        - failed to run
        - 1
      * - flsamp
        - flsamp_harmonic_ok
        -
        - failed to run
        - 1
        - failed to run
        - 1
      * - flsamp
        - setup_margin_ps
        -
        - failed to run
        - 15.22
        - failed to run
        - 17.23
      * - flsamp
        - hold_margin_ps
        -
        - failed to run
        - 32.63
        - failed to run
        - 31.91
      * - duty
        - duty_slope_mv_per_ps
        -
        - 3.749
        - 3.126
        - 3.555
        - 3.459
      * - duty
        - duty_inverted_slope_mv_per_ps
        -
        - -3.748
        - -3.131
        - -3.557
        - -3.459
      * - duty
        - duty_sign_ok
        - >= 1 (duty_polarity)
        - 1
        - 1
        - 1
        - 1
      * - duty
        - duty_direct_reading_ps
        -
        - 3.011
        - 2.941
        - 2.964
        - 3.017
      * - duty
        - duty_inverted_reading_ps
        -
        - 3.012
        - 3.162
        - 3.093
        - 3.006
      * - duty
        - duty_mean_reading_ps
        -
        - 3.012
        - 3.052
        - 3.029
        - 3.011
      * - rdac
        - vref_min_v
        -
        - 0.437
        - 0.4394
        - 0.4387
        - 0.4374
      * - rdac
        - vref_max_v
        -
        - 0.5482
        - 0.551
        - 0.5501
        - 0.5488
      * - rdac
        - dac_lsb_mv
        -
        - 0.8759
        - 0.8787
        - 0.8776
        - 0.8769
      * - rdac
        - dac_dnl_lsb
        -
        - 0.1931
        - 0.2074
        - 0.2386
        - 0.1712
      * - rdac
        - dac_monotonic
        -
        - 1
        - 1
        - 1
        - 1
      * - rdac
        - window_bottom_mv
        -
        - 432.2
        - 429.3
        - 427.6
        - 433.1
      * - rdac
        - window_top_mv
        -
        - 539.8
        - 535.9
        - 532.7
        - 543
      * - rdac
        - window_mismatch_mv
        -
        - 16.83
        - 19.15
        - 18.77
        - 17.05
      * - rdac
        - dac_settle_ns
        -
        - 0.439
        - 0.429
        - 0.445
        - 0.531
      * - coldstart
        - coldstart_ckdiv_edges
        -
        - 6
        - 6
        - 6
        - 6
      * - coldstart
        - coldstart_vreg_peak_mv
        -
        - 92.07
        - 96.56
        - 137.5
        - 90.32
      * - coldstart
        - coldstart_ckdiv_edges_grounded
        -
        - 6
        - 6
        - 6
        - 6
      * - coldstart
        - coldstart_vreg_peak_mv_grounded
        -
        - 0.07266
        - 0.235
        - 0.08081
        - 0.2219
      * - coldstart
        - coldstart_ok
        - >= 1 (cold_start)
        - 1
        - 1
        - 1
        - 1
      * - pi
        - inl_ps
        - <= 2.5 (pi_inl); <= 1.5 (pi_inl_stretch)
        - 9.795
        - 1.023
        - 0.6992
        - 1.39
      * - pi
        - min_step_ps
        - >= 0 (pi_monotonic)
        - -0.1723
        - 2.106
        - 2.234
        - 2.014
      * - band
        - unworking_points
        - <= 0 (band_unworking_points)
        - 0
        - 0
        - 0
        - 0
      * - band
        - window_bottom_mv
        -
        - 431.3
        - 427.5
        - 426
        - 432.3
      * - band
        - window_top_mv
        -
        - 537.6
        - 531.4
        - 527.7
        - 541.8
      * - band
        - fast_margin_ps
        - >= 0 (band_fast_edge)
        - 8.553
        - 17.55
        - 2.53
        - 22.83
      * - band
        - slow_margin_ps
        - >= 0 (band_slow_edge)
        - 25.24
        - 2.404
        - 32.48
        - 7.175
      * - band
        - overlap_pct
        - >= 10 (band_overlap)
        - 80.78
        - 28.58
        - 34.8
        - 64.01
      * - band
        - fast_margin_codes
        -
        - 52.91
        - 220.1
        - 26.13
        - 331.4
      * - band
        - slow_margin_codes
        -
        - 32.35
        - 5.875
        - 60.8
        - 11.51
      * - band
        - span_band0_ps
        -
        - 28.81
        - 13.19
        - 20.07
        - 19.13
      * - band
        - span_band1_ps
        -
        - 35.89
        - 17.27
        - 25.48
        - 25.09
      * - band
        - span_band2_ps
        -
        - 42.84
        - 21.05
        - 30.12
        - 31.88
      * - band
        - span_band3_ps
        -
        - 53.51
        - 27.02
        - 35.09
        - 42.18

   Every row is met at ff_hot_low_vdd, ss_rc_low and ff_rc_high, where every bench but flsamp at ss_rc_low ran. The smallest timing margins there are the slow band edge at ff_hot_low_vdd (2.40 ps, against 4.65 ps at ff, -40 C in sign-off) and the fast band edge at ss_rc_low (2.53 ps, against 0.88 ps at ss, 105 C in sign-off, where the passives are 20% high). At ss_cold the interpolator misses pi_inl and pi_monotonic, and the sampler bench fails at both ss crossings as it does at tt. Each is in signoff/pending.

Interpolator at ss, -40 C
   With the line in band 0 at VREG 0.444 V (quarter delay 78.15 ps), the octant spans 49.41 ps against the 39.06 ps tap spacing, and its steps grow from 2.48 to 5.24 ps at mid-octant and fall to -0.17 ps at its end, which gives an INL of 9.80 ps. At ss, 105 C the same band and nearly the same VREG (0.441 V) give a span of 41.37 ps and 1.16 ps of INL (CI run of commit 0d9739b). Because the span itself grows, the interpolator's output delay moves with the code by about 10 ps across the octant, as the code-dependent bus load did at tt before the two-stage bus buffers (Interpolator and sampler). With C 20% low at ss, -40 C (HABQDLL_CFAC=0.8, which scales the 30 fF on the mixing node, run at the same commit) the INL falls to 4.11 ps, the span to 45.48 ps and the smallest step rises to 1.13 ps, so the mixing node's capacitance takes part, and the temperature more. The cause is not established and no circuit change was made.

Duty bench at ss, -40 C
   The operating point of the duty bench's deck failed in gmin and source stepping, and the comparator's reruns at shorter steps stopped the same way. A deck of one channel failed alike, and without its mixer the same channel converged at once. The clock sources start at VREG/2, so every driver, the selector and the mixer's LO buffer sit near their switching threshold at DC, a high-gain chain in which Newton finds no solution with the ss models at -40 C. With the sources starting at their rails the operating point converges in 2 s, so a deck whose operating point fails now runs once more that way (below). The bench then reads a slope of 3.749 and -3.748 mV/ps and 3.011 and 3.012 ps for the known 3 ps error, against 3.50 and -3.50 mV/ps at ss, 105 C.

Sampler bench
   The sampler bench fails at tt on the committed tree, and at ss_cold and ss_rc_low, with "captured bits do not change once from caught to missed", and runs at both ff crossings (setup margin 15.22 and 17.23 ps, hold margin 32.63 and 31.91 ps). At tt, 4 GHz and VREG 0.42 V the slave node S1 reads 0.03, 0.27 and 0.42 V 0.9 period after the first three clock edges that follow the data's first change. In the first two high phases of L it rises only to 0.32 and 0.38 V, and the keeper pulls it back toward 0 V once the slave closes, so the flop takes three cycles to pass one change. The sweep's first edge therefore reads the old level and the next is between levels, and the bits change twice. Starting the sweep two cycles later does not move this. The states at true and harmonic lock, which hold for many cycles, read correctly wherever they ran.

Mends of the benches
   Three benches stopped at a crossing for a reason of the bench's own and now try once more, only after the same deck has failed, so that every run that passed before runs the same deck and gives the same figures.

   .. list-table::
      :header-rows: 1

      * - Bench, crossing
        - Stop
        - Retry
      * - coldstart, ss_cold
        - operating point of the deck with the disabled regulator (gmin and source stepping fail)
        - the same deck with a nodeset of the regulator's off state (ENB and PG at VDD, VREG at 0 V), which fails if it is set from the start at ff_rc_high
      * - coldstart, ff_rc_high
        - "timestep too small" with the 3 ps step of ff, in both cases (at CKIN_P at 10.47 ns with the disabled regulator)
        - the same deck at 2 ps
      * - rdac, ss_cold
        - operating point of seed 2's regulator with its input at the top of the window (every node NaN)
        - the same deck with VREG 0.49 V added to the DAC's nodeset
      * - duty, ss_cold
        - operating point of the nominal deck, with every clock source at VREG/2
        - the same deck with the sources starting at their rails (the 20 ps ramp from VREG/2 removed)

   Unconditional nodesets were tried first. The VREG nodeset in the rdac window runs moved window_mismatch_mv at tt from 16.8445 to 16.8544 mV, so both are retries now.
