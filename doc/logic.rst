Logic
=====

The logic runs on CKDIV (input clock divided by 16) with an asynchronous active-low reset (RST_N). In reset the DAC code and band take their presets, LDO_EN, LOCK and ERROR are low, and LDO_EN rises after the start wait. The integrator then acquires at 1 LSB per update until the decision has reversed four times, and tracks after that. In track the code steps 1 LSB after STEP equal decisions in a row, and on every update once SLEW equal decisions have been seen. CMP high (the 90-degree tap early) steps the code down. The code is clamped at 0 and 127.

LOCK is set after WINDOW updates in track within 2 LSB of the code at the start of the window, and clears as soon as the code leaves that range. Hold freezes the code, the counters and LOCK. Bypass drives the DAC from BYPASS_CODE and the band from BAND, and the integrator acquires from the bypass code when bypass is left.

The detector selector and the trims are set from registers. DETECT picks the selector sources, the duty-mode rail hold (DM) and the offset test mode (TMODE) as listed below. Every mode other than normal holds the integrator as hold does, because the comparator then reads something other than the lock error. The comparator trim (TRIM) is offset binary with code 64 neutral. The half-line trim (HTRIM) and the duty trim (DTRIM) reset to their centre, code 16. A higher HTRIM code gives more delay in stages 3 and 4, and a higher DTRIM code gives L a longer high time.

.. list-table::
   :header-rows: 1

   * - DETECT
     - Mode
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
     - unused, decoded as normal with the integrator held
     - L/LB
     - P2/P6
     - 0
     - 0

The rest of the sequencer (regulator-up wait of 2048 cycles, offset trim, shortest-delay preset, band search, harmonic-lock check, band hand-over and loss of lock) is not built yet. ERROR is held low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CKDIV, RST_N
     - in
     - logic clock, asynchronous reset
   * - CMP
     - in
     - comparator decision, 1 when the 90-degree tap is early
   * - S45, S135
     - in
     - false-lock sampler outputs
   * - REG_ADDR[3:0], REG_WDATA[7:0], REG_WE, REG_RDATA[7:0]
     - in, out
     - register port on CKDIV
   * - DAC[6:0], SB[16:0], FB[8:0]
     - out
     - DAC code and its decoded selects (active low): SB closes coarse taps seg and seg + 1, FB the fine tap, counted from the top in odd segments
   * - BT[3:1]
     - out
     - thermometer band loads
   * - TRIM[6:0], TMODE
     - out
     - comparator trim (offset binary, 64 neutral) and detector test mode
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

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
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
     - PRESET_TRIM (64)
     - comparator trim
   * - 0x3
     - STEP
     - [3:0]
     - 8
     - equal decisions per step in track (0 steps on every update)
   * - 0x4
     - SLEW
     - [7:0]
     - 32
     - equal decisions after which every update steps
   * - 0x5
     - WINDOW
     - [7:0]
     - PRESET_WINDOW (64)
     - lock window in updates
   * - 0x6
     - CONTROL
     - [0] hold, [1] bypass
     - 0
     - modes
   * - 0x7
     - BYPASS_CODE
     - [6:0]
     - PRESET_CODE
     - DAC code in bypass
   * - 0x8, 0x9
     - WAIT_LOW, WAIT_HIGH
     - [7:0], [3:0]
     - 4
     - regulator start wait in CKDIV cycles
   * - 0xA
     - CODE
     - [6:0], read only
     -
     - current DAC code
   * - 0xB
     - STATUS
     - read only
     -
     - [0] LOCK, [1] ERROR, [2] tracking, [3] LDO_EN, [4] CMP, [5] S45, [6] S135
   * - 0xC
     - DETECT
     - [2:0]
     - 0
     - detector mode
   * - 0xD
     - HTRIM
     - [4:0]
     - PRESET_HTRIM (16)
     - half-line trim
   * - 0xE
     - DTRIM
     - [4:0]
     - PRESET_DTRIM (16)
     - duty trim

Module parameters PRESET_CODE (121), PRESET_BAND (0), PRESET_REGULATOR (0), PRESET_TRIM (64), PRESET_HTRIM (16), PRESET_DTRIM (16) and PRESET_WINDOW (64) set the reset state. The closed-loop bench sets PRESET_REGULATOR because it starts from a preset VREG, the trims from its calibration of the nominal deck, and a lock window of 16 updates. In ngspice the logic runs through d_cosim with Icarus (benches/cosim.py writes the bridges, with 1 ps simulator delay and 20 ps output edges), and rtl/build.py compiles it with the presets of a run.
