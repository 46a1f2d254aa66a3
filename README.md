# habqdll

habqdll is an eight-phase delay-locked loop with a 128-code phase interpolator. It is the receive clock of a four-lane 12.8 Gb/s quarter-rate serial link on ASAP7 at 0.7 V, for input clocks of 2.5 to 4 GHz (3.2 GHz nominal). The loop locks the 90-degree tap of a regulated four-stage line by nulling the DC output of a transmission-gate mixer that multiplies the line input by that tap. A StrongARM comparator reads the sign of the filtered product, a digital integrator steps a 7-bit resistor-string DAC, and the DAC sets the reference of the regulator that supplies the line. The same detector calibrates the IP through a selector ahead of the mixer: an offset trim, a port-swap trim for the mixer path's timing offset, a half-line trim on stages 3 and 4 and a duty trim on the input stage, because mismatch puts errors where the 90-degree lock cannot see them. This is a pre-layout design on the kit's predictive models, and every figure below comes from schematic (transistor-level) ngspice runs unless it says otherwise.

## Block diagram

```
                 VDD                  VREG domain
CKIN_P/N -> rx (pair | CMOS out) --CK/CKB--> dline (istage DTRIM + stages 1, 2 + stages 3, 4 HTRIM) --P0..P7--> pi --> obuf --> CKOUT (20 fF)
             |                                 | L/LB, P2/P6, P4/P0            | P1/P3         ^ PA/PB/W selects
             +--CKD (VDD stage)-> div16 -CKDIV v                               v               |
                                    |        dsel (LO and RF selects) -> mixer (buffers)   flsamp --S45/S135--> logic
                                    |          v
                                    +------> lpf -> sacomp (7-bit TRIM) --CMP-------------------------------> logic
   window reference -> RC (tau >= 1 us) -> rdac --VREF--> ldo --VREG (200 pF)     SB/FB, BT, TRIM, HTRIM, DTRIM, LS/RS/DM, TMODE, LDO_EN <- logic
```

The logic (rtl/, SystemVerilog) runs in the loop deck through ngspice's d_cosim with Icarus Verilog.

## Results

Every figure comes from transistor-level schematic runs of the CI sign-off run of commit a3e0020 (`signoff run signoff/habqdll.toml`, corners tt 0.70 V 25 C, ss 0.665 V 105 C, ff 0.735 V -40 C; the band rows also at -40 and 105 C at each corner). Mismatch figures are the larger of the worst seed and |mean| + 3 sigma over seeds 1 to 12 (15 mV x sqrt(2/nfin) on every device). No figure comes from a model yet, and no row is judged on an extracted layout.

| Row | Limit | tt | ss | ff | Margin | Bench | Status |
|---|---|---|---|---|---|---|---|
| Lock on transistors (locked; typical and every corner) | 1 | 1 | 1 | 1 |  | loop | met |
| Static error after trim (ps) | 2 | 1.39 | 1.41 | 2.15 | -0.15 | loop | met at tt and ss, pending at ff |
| Static error untrimmed (ps, printed) |  | 11.76 | 12.02 | 11.32 |  | loop | printed |
| Settled 90-degree tap error of the loop (ps) |  | -0.28 | -0.48 | -0.21 |  | loop | part of static error |
| Detector residual after calibration (ps) |  | 1.11 | 0.93 | 1.95 |  | loop | part of static error |
| Power at 3.2 GHz (mW) | 6 | 3.45 | 2.67 | 4.67 | 2.55 at tt | loop | met (judged at tt) |
| Tap spacing with mismatch (ps) | 3 | 3.42 | 3.44 | 4.12 | -1.12 | spacing | pending |
| Tap spacing without trims (ps, printed) |  | 8.42 | 8.94 | 8.43 |  | spacing | printed |
| Band fast edge margin, -40 / 105 C (ps) | 0 | 17.5 / 11.5 | 8.7 / 0.8 | 23.7 / 19.0 | 0.80 | band | met |
| Band slow edge margin, -40 / 105 C (ps) | 0 | 15.8 / 20.4 | 25.2 / 36.6 | 4.6 / 7.2 | 4.60 | band | met |
| Band overlap, -40 / 105 C (%) | 10 | 70.2 / 39.0 | 80.9 / 35.0 | 63.5 / 37.5 | 25.00 | band | met |
| Band points not working, -40 / 105 C | 0 (project) | 0 / 0 | 0 / 0 | 0 / 0 | 0.00 | band | met |
| Interpolator INL, octant 0 (ps) | 2.5 | 0.29 | 1.16 | 2.16 | 0.34 | pi | met (stretch 1.5 missed at ff) |
| Interpolator smallest step (ps) | 0 | 2.31 | 2.27 | 1.79 | 1.79 | pi | met |
| Regulator ripple, code 127 (mV) | 1.0 (project) | 1.57 | 4.45 |  | -3.45 | psrr | pending |
| Regulator ripple, code 64 (mV) | 1.0 (project) | 0.67 | 1.37 |  | -0.37 | psrr | pending (ss) |
| Regulator ripple, code 0 (mV) | 1.0 (project) | 0.54 | 0.77 |  | 0.23 | psrr | met |
| Receiver VDD sensitivity (ps/mV) | 0.02 (project) |  | 0.0216 |  | -0.0016 | rx | pending |
| Comparator decision held across an update | 1 (project) | 1 | 1 | 1 |  | comparator | met |
| Comparator trim monotonic | 1 (project) | 1 | 1 | 1 |  | comparator | met |
| Duty mode polarity | 1 (project) | 1 | 1 | 1 |  | duty | met |
| Duty mode, mean of both polarities (ps) | 0.3 (project) | 0.13 |  |  | 0.17 | duty | met |
| CKDIV running with VREG at 0 V | 1 (project) | 1 | 1 | 1 |  | coldstart | met |

The cold-start row comes from `signoff sim signoff/habqdll.toml coldstart` at tt, ss and ff on commit 1c0e55e, whose circuits are those of a3e0020, because the cold-start bench of a3e0020 did not list the line's stage among its cells. The model rows (lock time, random jitter, model agreement), supply jitter and the logic rows are not built yet and stand in signoff/pending. The loop runs start about 14 codes (4 to 5 ps) from lock with the trims preset from the bench's own calibration of the nominal deck, stop once LOCK holds with the lock window register at 16, and took 1645, 1542 and 2601 s of CPU at tt, ss and ff, probes and detector seeds included, on a machine that ran up to 12 processes on 8 cores. CI prints every bench's CPU time and their sum, which was 201 minutes in that run, against 180 (a pending item, run_cost).

![lock transient at tt](doc/lock_tt.png)

![band tuning at tt, 105 C](doc/band_tuning_tt.png)

The lock transient is made by scripts/plots.py from the tt loop run above, and the tuning curves by the same script from the band bench of the same run at tt, 105 C (2.5 GHz input). Delays were measured at codes 0, 6, 121 and 127 only, and straight lines join them, although the delay is convex in the code.

Rows not yet met and parts not yet built are listed, each with its reason, in signoff/pending, which CI prints. The design notes (doc/design_notes.rst) hold every design failure with its cause and fix, and the numbered attempts on each row still missed.

## Use

Tools the project needs: `signoff` (the sign-off command on this machine; only a run whose last line is SIGNOFF PASS is signed off), ngspice 45 with OSDI and XSPICE, Icarus Verilog 13 and Verilator, and the ASAP7 kit under `$PDK_ROOT`. Python packages: numpy, scipy, matplotlib and pytest.

```
python3 -m pip install numpy scipy matplotlib pytest
make            # closed-loop run at the typical corner (signoff sim ... loop --corner tt)
make test       # the project's tests
```

`make CORNER=ss band` runs one block bench at one corner outside signoff (band, rx, div16, coldstart, rdac, ldo_step, psrr, detector, comparator, pi, flsamp, spacing, duty). Mismatch runs with 30 seeds are make targets: `make spacing30`, `make detector-mismatch30` and `make rdac30`. `make loop-trims` runs the tt loop with and without the swap trim. `make signoff` runs `signoff run signoff/habqdll.toml`, and `bash .ci/run` runs what CI runs.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; dline, pi and habqdll are the levels above the leaf cells |
| rtl/ | the logic, its decoders and the build script for d_cosim |
| benches/ | ngspice benches, each a Python script that writes its decks and prints `name = number` |
| habqdll/ | the measurements, the calibration arithmetic, the mismatch draws and the ngspice runner that the benches share |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the logic's registers |
| tests/ | pytest tests, with test inputs in tests/cases and the planted fault in tests/faults |
