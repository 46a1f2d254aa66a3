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

RESULTS_TABLE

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
