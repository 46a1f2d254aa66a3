.subckt lpf INP INN OUTP OUTN VSS

* first section
* 6 kohm and 100 fF: 0.6 ns before the mixer's own switch and buffer resistance is added
R1P INP MP {6k*rfac}
R1N INN MN {6k*rfac}
C1P MP VSS {100f*cfac}
C1N MN VSS {100f*cfac}

* second section
* ten times r1 and about a tenth of c1, so the sections barely load each other
R2P MP M2P {60k*rfac}
R2N MN M2N {60k*rfac}
C2P M2P VSS {11.7f*cfac}
C2N M2N VSS {11.7f*cfac}

* third section, on the comparator's inputs
* The comparator samples its input at one phase of the mixer's ripple at twice the clock frequency,
* which the trims cannot see. Behind two sections that ripple was 3.1 mV pk-pk at the comparator
* (whole IP at ff, band 2 code 20) and the sample sat 1.7 mV below the mean (detector bench, ff),
* about a quarter of a picosecond. 30 kohm and 11.7 fF, a 0.35 ns pole, take the ripple to 0.5 mV
* and the sample to 0.02 mV at the same points, and add about a quarter to the settling. The
* capacitor is as large as the second section's, so the comparator's kick lands on the same
* capacitance as before.
R3P M2P OUTP {30k*rfac}
R3N M2N OUTN {30k*rfac}
C3P OUTP VSS {11.7f*cfac}
C3N OUTN VSS {11.7f*cfac}

Cw_mp MP VSS {cwire}
Cw_mn MN VSS {cwire}
Cw_m2p M2P VSS {cwire}
Cw_m2n M2N VSS {cwire}
Cw_outp OUTP VSS {cwire}
Cw_outn OUTN VSS {cwire}
.ends
