* The second device's perimeter is 2 (w + 0.30 um), against the first device's 0.34 um rule.

.subckt rule_broken Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.6e-06 ps=2.6e-06 m=1
.ends
