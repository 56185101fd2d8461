.SUBCKT tiny_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y VSS A VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
