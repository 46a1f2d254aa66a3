# habqdll

habqdll is an eight-phase delay-locked loop with a 128-code phase interpolator. It is the receive clock of a four-lane 12.8 Gb/s quarter-rate serial link on ASAP7 at 0.7 V, for input clocks of 2.5 to 4 GHz (3.2 GHz nominal). The loop locks the 90-degree tap of a regulated four-stage line by nulling the DC output of a transmission-gate mixer that multiplies the line input by that tap. A StrongARM comparator reads the sign of the filtered product, a digital integrator steps a 7-bit resistor-string DAC, and the DAC sets the reference of the regulator that supplies the line. This is a pre-layout design on the kit's predictive models, and every figure below comes from schematic (transistor-level) ngspice runs unless it says otherwise.

## Block diagram

```
                 VDD                  VREG domain
CKIN_P/N -> rx (pair | CMOS out) --CK/CKB--> dline (istage + 4 stages) --P0..P7--> pi --> obuf --> CKOUT (20 fF)
             |                                 | L/LB      | P2/P6  | P1/P3      ^ PA/PB/W selects
             +--CKD (VDD stage)-> div16 -CKDIV |           v        v            |
                                    |          +-> mixer (LO, RF buffers) flsamp --S45/S135--> logic
                                    |                  v
                                    +-----------> lpf -> sacomp --CMP--------------------------> logic
   VDD -> RC (tau >= 1 us) -> rdac --VREF--> ldo --VREG (200 pF)        SB/FB, BT, TRIM, TMODE, LDO_EN <- logic
```

The logic (rtl/, SystemVerilog) runs in the loop deck through ngspice's d_cosim with Icarus Verilog.

## Results

All figures come from transistor-level schematic runs of the CI sign-off run of commit da27ead (`signoff run signoff/habqdll.toml`, corners tt 0.70 V 25 C, ss 0.665 V 105 C, ff 0.735 V -40 C). No figure comes from a model yet, and no row is judged on an extracted layout.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Lock on transistors (locked) | 1 | 1 | 1 | 1 | loop | met at every corner (lock_typical, lock_corners) |
| Settled 90-degree tap error | (2 ps with mismatch) | +1.53 (worst 1.76) | +1.14 (worst 1.58) | +0.79 (worst 1.07) | loop | systematic part only; the mismatch part is pending |
| Power at 3.2 GHz | 6 mW | 0.95 | 0.67 | 1.42 | loop | met (judged at tt) |
| Band fast edge margin, -40 / 105 C | 0 ps | 22.9 / 17.1 | 12.7 / 6.4 | 29.7 / 24.6 | band | met |
| Band slow edge margin, -40 / 105 C | 0 ps | 15.8 / 16.2 | not settled | -8.9 / -4.7 | band | pending |
| Band overlap, -40 / 105 C | 10% | 79.0 / 62.3 | not settled | 69.8 / 53.0 | band | pending (ss) |
| Interpolator INL, octant 0 | 2.5 ps | 0.32 | 1.50 | 2.22 | pi | met (stretch 1.5 ps missed at ff) |
| Interpolator smallest step | 0 ps | 2.23 | 2.05 | 1.69 | pi | met |
| Regulator ripple, 30 mV at 100 MHz, codes 127 / 64 / 0 | 1.0 mV (project) | 0.46 / 0.37 / 0.42 | 0.36 / 0.27 / 0.28 | | psrr | met |
| Receiver VDD sensitivity | 0.02 ps/mV (project) | | 0.032 | | rx | pending |
| Comparator decision held across an update | 1 (project) | 1 | 1 | no result | comparator | pending (ff) |
| CKDIV running with VREG at 0 V | 1 (project) | 1 | 1 | 1 | coldstart | met |

Without mismatch, the tap spacing of the locked tt loop run deviates from 39.06 ps by up to 4.94 ps on rising edges and 3.48 ps on falling edges, against the 3 ps of the tap-spacing row, so that row stands pending with the spacing bench. The runs start 11 to 12.5 ps from lock and settle within 140 to 200 ns. The loop deck holds 594 transistors and took 2578 s of CPU at tt (7.0 s per simulated ns).

![lock transient at tt](doc/lock_tt.png)

![band tuning at tt, 105 C](doc/band_tuning_tt.png)

The lock transient is made by scripts/plots.py from the tt loop run above. The tuning curves are made by the same script from the band bench of the same run at tt, 105 C. Delays were measured at codes 0, 6, 121 and 127 only, and straight lines join them, although the delay is convex in the code.

Rows not yet met and parts not yet built are listed, each with its reason, in signoff/pending, which CI prints.

## Use

Tools the project needs: `signoff` (the sign-off command on this machine; only a run whose last line is SIGNOFF PASS is signed off), ngspice 45 with OSDI and XSPICE, Icarus Verilog 13 and Verilator, and the ASAP7 kit under `$PDK_ROOT`. Python packages: numpy, scipy, matplotlib and pytest.

```
python3 -m pip install numpy scipy matplotlib pytest
make            # closed-loop run at the typical corner (signoff sim ... loop --corner tt)
make test       # the project's tests
```

`make CORNER=ss band` runs one block bench at one corner outside signoff (band, rx, div16, coldstart, rdac, ldo_step, psrr, detector, comparator, pi, flsamp). `make signoff` runs `signoff run signoff/habqdll.toml`, and `bash .ci/run` runs what CI runs.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; dline, pi and habqdll are the levels above the leaf cells |
| rtl/ | the logic, its decoders and the build script for d_cosim |
| benches/ | ngspice benches, each a Python script that writes its decks and prints `name = number` |
| habqdll/ | the measurements and the ngspice runner that the benches share |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests, with test inputs in tests/cases |
