* tiny_inv_2 comes first and shares a prefix with tiny_inv, so only a whole-name match finds the right cell.

.subckt tiny_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.SUBCKT tiny_inv Y A
+ VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13
* comment between a device and its continuation
+ pd=1.52e-06 ps=1.52e-06 m=1
xp0 Y A VDD VDD sg13_lv_pmos W = 1.000u L=130.00n NG=1 M=1 $ pull-up
.Ends tiny_inv
