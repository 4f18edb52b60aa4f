* test case: 10 fF and 15 fF from PAD, 7 fF between the other nets
.subckt two PAD
C0 PAD sub 10f
C1 VDD PAD 15f
C2 sub VDD 7f
R0 PAD sub 1meg
.ends two
