* pin of a cell charged by a constant current, its other inputs held
.lib cornerMOSlv.lib mos_tt
{SUBCKT}
.param vdd=1.2
.temp 25
VVDD vdd 0 {vdd}
VVSS vss 0 0
{SOURCES}
RHOLD {PIN} {HOLD} 1e9
IPIN {FROM} {TO} PWL(0 0 1n 0 1.001n 1u)
X1 {PINS} {CELL}
.save v({PIN})
.option reltol=1e-5
.tran 1p 8n 0 5p
.end
