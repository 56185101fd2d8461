* Cells whose devices at their pins span 0.30 to 3.00 um, in falling and rising order; the 0.10 um and 9.00 um devices
* touch internal nodes only.

.subckt widths_a Y A VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=3.00u l=130.00n ng=1 m=1
XN1 Y n1 VSS VSS sg13_lv_nmos w=0.50u l=130.00n ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.10u l=130.00n ng=1 m=1
.ends

.subckt widths_b Y A VDD VSS
XN0 Y n1 VSS VSS sg13_lv_nmos w=0.80u l=130.00n ng=1 m=1
XN1 n1 n2 VSS VSS sg13_lv_nmos w=9.00u l=130.00n ng=1 m=1
XN2 n1 A VSS VSS sg13_lv_nmos w=0.30u l=130.00n ng=1 m=1
.ends

.subckt widths_c Y A VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.40u l=130.00n ng=1 m=1
XN1 Y n1 VSS VSS sg13_lv_nmos w=2.00u l=130.00n ng=1 m=1
.ends
