.subckt lpf INP INN OUTP OUTN VSS

* first section
* 6 kohm and 100 fF: 0.6 ns before the mixer's own switch and buffer resistance is added
R1P INP MP {6k*rfac}
R1N INN MN {6k*rfac}
C1P MP VSS {100f*cfac}
C1N MN VSS {100f*cfac}

* second section
* ten times r1 and about a tenth of c1, so the sections barely load each other
R2P MP OUTP {60k*rfac}
R2N MN OUTN {60k*rfac}
C2P OUTP VSS {11.7f*cfac}
C2N OUTN VSS {11.7f*cfac}

Cw_mp MP VSS {cwire}
Cw_mn MN VSS {cwire}
Cw_outp OUTP VSS {cwire}
Cw_outn OUTN VSS {cwire}
.ends
