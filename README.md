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

The transistor figures come from schematic (transistor-level) ngspice runs at tt (0.70 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, -40 C); the band rows also run each corner at -40 and 105 C. Mismatch figures are the larger of the worst seed and |mean| + 3 sigma over seeds 1 to 12 (15 mV x sqrt(2/nfin) on every device). The loop, spacing and interpolator rows come from the clean-clone CI sign-off run of commit 180be3e (`bash .ci/run` with an empty HOME, which ran `signoff run -j 8 signoff/habqdll.toml`), the other rows from the CI sign-off runs of commits 86e8f93 and 74932b3, which gave the same figures, except the lock time, the tracking bandwidth and the logic bench, whose rows come from the runs named below the table, made after the model's parameters were all measured at the corner and its logic matched to the RTL; the run of commit 180be3e gave those rows again to the printed digit. "Model" marks a figure of the fitted loop model, whose parameters come from transistor runs at the same corner. No row is judged on an extracted layout.

| Row | Limit | tt | ss | ff | Margin | Bench | Status |
|---|---|---|---|---|---|---|---|
| Lock on transistors (typical and every corner) | 1 | 1 | 1 | 1 |  | loop | met |
| Static error after trim (ps) | 2 | 1.35 | 1.25 | 1.74 | 0.26 | loop | met |
| Static error untrimmed (ps, printed) |  | 11.73 | 12.01 | 11.21 |  | loop | printed |
| Settled 90-degree tap error of the loop (ps) |  | -0.12 | -0.34 | 0.30 |  | loop | part of static error |
| Detector residual after calibration (ps) |  | 1.23 | 0.91 | 1.45 |  | loop | part of static error |
| Supply jitter, interpolator output, 30 mV at 100 MHz (ps pk-pk) | 4 |  | 1.88 |  | 2.12 | loop | met (one ripple phase) |
| Supply jitter at CKOUT (ps pk-pk) | 4 (project) |  | 5.23 |  | -1.23 | loop | pending |
| Model against transistors (%) | 20 | 15.9 | 29.5 | 20.2 | -9.5 | loop | pending |
| Power at 3.2 GHz (mW) | 6 | 3.45 | 2.66 | 4.66 | 2.55 at tt | loop | met (judged at tt) |
| Lock time, trim end to LOCK, worst case (us, model) | 4 | 3.88 | 3.75 | 4.03 | -0.03 | model | pending (ff) |
| Random jitter 1 MHz to 1.6 GHz (ps rms, estimate) | 0.5 | 1.68 | 1.86 | 1.45 | -1.36 | model | pending |
| Tracking bandwidth at 4 GHz (MHz, model, noiseless comparator) | 10 (project) | 8.14 | 8.17 | 8.40 | 1.60 | model | met |
| LOCK held through +-35 mV VDD steps (model) | 1 (project) | 1 | 1 | 1 |  | model | met |
| Logic bench cases passed / failed (model around the RTL) | 5 / 0 | 18 / 8 |  |  |  | rtl | cases met, failures pending |
| Outputs unknown after reset (Icarus) | 0 | 0 |  |  |  | reset | met |
| Tap spacing with mismatch (ps) | 3 | 3.40 | 3.44 | 4.11 | -1.11 | spacing | pending |
| Tap spacing without trims (ps, printed) |  | 8.42 | 8.94 | 8.43 |  | spacing | printed |
| Band fast edge margin, -40 / 105 C (ps) | 0 | 17.4 / 11.6 | 8.6 / 0.9 | 23.6 / 19.0 | 0.88 | band | met |
| Band slow edge margin, -40 / 105 C (ps) | 0 | 15.8 / 20.4 | 25.2 / 36.7 | 4.7 / 7.2 | 4.65 | band | met |
| Band overlap, -40 / 105 C (%) | 10 | 70.5 / 39.0 | 80.8 / 35.1 | 63.4 / 37.3 | 25.08 | band | met |
| Band points not working, -40 / 105 C | 0 (project) | 0 / 0 | 0 / 0 | 0 / 0 | 0.00 | band | met |
| Interpolator INL, octant 0 (ps) | 2.5 | 0.30 | 1.16 | 2.16 | 0.34 | pi | met (stretch 1.5 missed at ff) |
| Interpolator smallest step (ps) | 0 | 2.31 | 2.27 | 1.80 | 1.80 | pi | met |
| Regulator ripple, code 127 (mV) | 1.0 (project) | 1.58 | 4.46 |  | -3.46 | psrr | pending |
| Regulator ripple, code 64 (mV) | 1.0 (project) | 0.67 | 1.37 |  | -0.37 | psrr | pending (ss) |
| Regulator ripple, code 0 (mV) | 1.0 (project) | 0.54 | 0.77 |  | 0.23 | psrr | met |
| Receiver VDD sensitivity (ps/mV) | 0.02 (project) |  | 0.0216 |  | -0.0016 | rx | pending |
| Comparator decision held across an update | 1 (project) | 1 | 1 | 1 |  | comparator | met |
| Comparator trim monotonic | 1 (project) | 1 | 1 | 1 |  | comparator | met |
| Duty mode polarity | 1 (project) | 1 | 1 | 1 |  | duty | met |
| Duty mode, mean of both polarities (ps) | 0.3 (project) | 0.13 |  |  | 0.17 | duty | met |
| CKDIV running with VREG at 0 V | 1 (project) | 1 | 1 | 1 |  | coldstart | met |
| Loop run stationary: last 16 codes from their median (LSB) | 1 (project) | 1.0 | 1.0 | 0.5 | 0 | loop | met |

The loop runs start about 14 codes (4 to 6 ps) from lock, with the band and code estimated by the loop model fitted at the corner and corrected by one open-loop probe of the whole deck, and with the trims preset from the bench's own calibration of the nominal deck. Every node starts from the probe's last point, with the regulator loaded by the probe's own line current at the corner, and a held-code run of two updates shows that VREG moves by under 0.01 LSB an update there. The logic in the deck is the product's sequencer, compiled to start in acquire with the trims loaded, and the run stops once LOCK holds with the lock window register at 16; at ss it then goes on for 35 ns with the VDD ripple. The run is stationary when none of the last 16 codes lies more than 1 from their median (project row loop_stationary). CI runs sign-off with one job a core and prints every bench's CPU time, their sum with the job count at which it was measured, and its wall time. The clean-clone CI run of commit 180be3e, alone on eight cores with eight jobs, took 44 minutes of wall time and summed 214.7 minutes of CPU, against 180, with the loop bench at 28.9, 29.0 and 30.1 minutes at tt, ss and ff, against 25 a bench and corner; benches whose work had not changed took 3 to 23% more CPU than in the run of commit 99f04aa (194.9 minutes), so the sum moves with the machine's load by more than the savings of the last round (pending, run_cost; Design notes, Repairs of the second cut, Run cost of the CI run). Random jitter is an estimate from .noise at the cycle's bias points and stage sensitivities from charge kicks, never a measured jitter.

The tt and ff lock times and tracking bandwidths come from the model bench on the committed tree (`HABQDLL_CORNER=tt python3 benches/model.py`, and the same at ff; comparator noise 2.75 and 2.39 mV rms; the tt run also wrote habqdll/params/tt.json). The ss lock time is the model's (`model.lock_time` over the model bench's cases) with the fit that the model bench made at ss earlier in this round, whose comparator noise was then replaced by the figure measured at the filter's common mode (3.13 mV rms, `python3 benches/comparator.py noise`), and the ss tracking bandwidth comes from the same fit. The model's logic now takes the RTL's updates on every edge, and the tracking bandwidth is taken with the comparator noiseless, which bounds the product's bandwidth from above. The logic bench row is `python3 benches/rtl.py` around the committed tt fit; with the fit of before this round, whose comparator noise was the assumed 0.5 mV, it gave 25 passed and 1 failed. Every model parameter is now measured at its corner (Design notes, Repairs of the second cut).

![lock transient at tt](doc/lock_tt.png)

![band tuning at tt, 105 C](doc/band_tuning_tt.png)

![random jitter by source at tt, estimate](doc/jitter_sources_tt.png)

The lock transient is made by scripts/plots.py from the tt loop run above (`HABQDLL_CORNER=tt python3 benches/loop.py`, then `python3 scripts/plots.py lock build/runs/tt_25/loop doc/lock_tt.png`), and the tuning curves by the same script from the band bench of the CI sign-off run of commit a3e0020 at tt, 105 C (2.5 GHz input, 2 ps step). Delays were measured at codes 0, 6, 121 and 127 only, and straight lines join them, although the delay is convex in the code. The jitter plot is made by scripts/plot_jitter.py from the noise estimate at tt (`HABQDLL_CORNER=tt python3 benches/noise.py`); it is an estimate from .noise and stage sensitivities, with each source's budget beside it.

Rows not yet met and parts not yet built are listed, each with its reason, in signoff/pending, which CI prints. The design notes (doc/design_notes.rst) hold every design failure with its cause and fix, and the numbered attempts on each row still missed.

## Use

Tools the project needs: `signoff` (the sign-off command on this machine; only a run whose last line is SIGNOFF PASS is signed off), ngspice 45 with OSDI and XSPICE, Icarus Verilog 13 and Verilator, and the ASAP7 kit under `$PDK_ROOT`. Python packages: numpy, scipy, matplotlib, pytest and cocotb (the logic bench under Verilator).

```
python3 -m pip install numpy scipy matplotlib pytest cocotb
make            # closed-loop run at the typical corner (signoff sim ... loop --corner tt)
make test       # the project's tests
```

`make CORNER=ss band` runs one block bench at one corner outside signoff (band, rx, div16, coldstart, rdac, ldo_step, psrr, detector, comparator, pi, flsamp, spacing, duty, model, noise, reset), and `make rtl-bench` the logic bench. The model bench fits the loop model at the corner and prints its rows; the rtl bench runs the logic under Verilator around that model (doc/model.rst, doc/logic.rst). `make model-params` writes the model fit of each corner to habqdll/params (the tt fit is committed), and `python3 benches/model.py --check habqdll/params/tt.json` compares a fresh DAC sweep and reference step with it in under a minute. Mismatch runs with 30 seeds are make targets: `make spacing30`, `make detector-mismatch30` and `make rdac30`. `make loop-trims` runs the tt loop with and without the swap trim. `make signoff` runs `signoff run signoff/habqdll.toml`, and `bash .ci/run` runs what CI runs.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; dline, pi and habqdll are the levels above the leaf cells |
| rtl/ | the logic (sequencer, integrator, searches, registers, decoders), the build script for d_cosim, and the cocotb bench in rtl/tb |
| benches/ | ngspice benches, each a Python script that writes its decks and prints `name = number` |
| habqdll/ | the measurements, the calibration arithmetic, the mismatch draws, the loop model (model.py) and the ngspice runner that the benches share |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, the logic's states and registers, the loop model's interface, plots |
| tests/ | pytest tests, with test inputs in tests/cases and the planted faults in tests/faults |
