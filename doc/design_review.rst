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
     - benches/ldo_step.py (settling); dither in LSB printed by the loop run (code_spread_lsb); 4 GHz model case pending
   * - DR3
     - Supply jitter judged at one interpolator code misses code 0, which has the longest VREG path, and the figure depends on the ripple phase.
     - costs margin
     - Supply-jitter run at interpolator code 0 and two ripple phases.
     - pending: ripple run of the loop bench at ss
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
     - pending: sequencer and its cocotb cases
   * - DR7
     - Hold and bypass freeze the code off the null, so the equal-decision rule relocks from the preset.
     - blocks hold and bypass
     - Loss of lock and hand-over disabled in hold and bypass; leaving bypass loads the integrator.
     - pending: sequencer and its cocotb hold and bypass cases
   * - DR8
     - A 35 mV VDD step moves VREF by many LSB faster than track can follow.
     - blocks holding lock
     - Reference filter tau of at least 1 us; track slews at 1 LSB per update after 16 equal decisions.
     - pending: model case and tt transistor case of a 35 mV VDD step after lock
   * - DR9
     - An input stage driven at VDD swing pulls down harder than up, so odd taps arrive early and spacing alternates.
     - blocks tap spacing, interpolator INL
     - Receiver output stage on VREG, so the input stage sees VREG swing.
     - benches/loop.py prints the worst rising and falling tap spacing with the receiver driving the line and every load attached (spacing_worst_rise_ps, spacing_worst_fall_ps); spacing bench with mismatch pending
   * - DR10
     - Unequal loads on taps and rails skew the line while a bare-line bench passes.
     - blocks tap spacing
     - Dummy copies of every load on the complementary rail or tap inside the line level.
     - benches/loop.py (whole deck, every real load); spacing bench pending
   * - DR11
     - Stage mismatch and duty error of L put the wrap spacing past 3 ps.
     - blocks tap spacing
     - Stage sigma of at most 0.45 ps and duty error of at most 0.1%, or a foreground trim of stages 3 and 4.
     - pending: spacing bench, 30 seeds at every corner
   * - DR12
     - Offset trim with the RF pair shorted cannot see the mixer's switch-timing offset.
     - blocks static error
     - Budget for it, switches and LO edge sized for small sigma, chopping as fallback.
     - pending: detector mismatch run with live LO and RF at quadrature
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
     - benches/detector.py prints the TMODE offset; pending: detector mismatch bench that finds the trim at band 0, code 121 and measures at quadrature
   * - R2-3
     - LOCK stays high while the code moves 20 LSB inside a band after a frequency change, because none of the hand-over or loss conditions occurs.
     - blocks the lock flag
     - LOCK is held only while the code stays within 2 LSB of the start of its window, and clears as soon as it leaves.
     - tests/cases/tb_integrator.sv (lock loss under constant decisions); pending: cocotb relock case that requires LOCK to fall first
   * - R2-4
     - Four equal decisions per track step follow a 1 LSB disturbance at 15.6 MHz with about 0.8 of its amplitude at 4 GHz, above the 10 MHz tracking bandwidth, and nothing measures it.
     - blocks tracking bandwidth
     - Track steps after 8 equal decisions (register STEP, reset value 8).
     - pending: model bench row of the -3 dB tracking bandwidth at 4 GHz for a 1 LSB disturbance, limit 10 MHz
