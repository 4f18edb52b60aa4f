* test case: 1 pF to MINUS and 0.5 pF to B, 1.5 pF from PLUS with both grounded
.subckt plain PLUS MINUS B
C1 PLUS MINUS 1p
C2 PLUS B 0.5p
.ends plain
