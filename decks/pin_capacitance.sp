* {TITLE}
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} tr={TR}
.param ramp_rise={tr*{RISE_RAMP_FACTOR}} ramp_fall={tr*{FALL_RAMP_FACTOR}}
.param sharp={SHARP} settle={SETTLE}
{TIMES}
.temp {TEMPERATURE}
VVDD vdd 0 {vdd}
VVSS vss 0 0
{SOURCES}
X1 {PINS} {CELL}
.save {SAVES}
.option reltol={RELTOL} trtol={TRTOL}
.tran {PRINT_STEP} {tstop} 0 {MAXSTEP}
.end
