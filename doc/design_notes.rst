Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix. Figures come from transistor-level schematic runs in ngspice at the corner named, unless an entry says otherwise.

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

Divider and level-up
--------------------

Operating point of the divider
   The TSPC feedback has no stable operating point while CKD sits at mid-supply, and at -40 C (tt and ff models) its stacked nodes are held only by leakage. Benches start the divider in reset and add 10 GOhm node shunts (rshunt=1e10, at most about 70 pA).

Reset edge
   RSTB driven straight from an ideal source gave "timestep too small" at ss and 2.5 GHz. Benches drive RSTB through a resistor.

Output buffer duty error
   The level-up's PMOS pull-up is slow against its pull-down, which leaves 3 to 8.5% duty error at CKOUT. It is an open item of the output buffer.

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

Phase detector
--------------

Null error from unequal buffer loads
   The RF buffer drives switch channels, which load less than the switch gates that the LO buffer drives, so the RF path was about 4.5 ps fast and the null sat 3.7 ps off quadrature. A dummy inverter on each RF output (8 fins slvt) gives +0.33 ps at tt and +0.21 ps at ss.

Trim not binary
   Each switched trim node carries about 0.1 fF in series, so the first capacitor values gave a 15 mV step at code 31 to 32. The capacitors are sized against that parasitic and switched with complements on both sides (1.25 mV largest step at tt). At ss the 31 to 32 step still goes the wrong way by 1.25 mV, because the wire estimate does not scale with cfac. Segmenting the two top bits is the planned fix.

MOS capacitors in the trim
   Trim devices with drain and source tied made the first operating-point attempt fail about half the time. Switched ideal capacitors with 1-fin NMOS switches replace them.

Comparator at ff
   At ff, -40 C, the comparator benches stop with "timestep too small" near a clock edge. Node shunts and gear integration did not clear it. The cause is open, and the ff figures of the detector and comparator are missing.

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

Dynamic sampler flop
   The first, dynamic sampler flop had a floating output at DC, and a keeper then beat the stacked pull-up so that harmonic lock read 0/0 at 4 GHz. A static master-slave flop replaces it.

Logic in ngspice
----------------

Reset at time 0
   Icarus takes the inputs of time 0 before its processes wait on them, so a reset held low from the start was missed and the outputs stayed undefined until the first CKDIV edge. The bridge lines OR a 20 ps start pulse into RST_N.

Node named ERROR
   The operating-point listing printed the node ERROR, which the run check read as a failure. Decks with the logic use .options noinit.
