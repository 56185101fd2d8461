* a 2 fF capacitor in place of a cell, with the pins A and B
.subckt ideal_pin A B VDD VSS
C1 A VSS 2f
R1 B VSS 1meg
.ends
