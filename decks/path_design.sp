* mapped design at transistor level, its input ports driven by straight ramps
.lib cornerMOSlv.lib {CORNER}
{SUBCKTS}
.param vdd={VDD}
.temp {TEMP}
VVDD vdd 0 {vdd}
{SOURCES}
{INSTANCES}
{LOADS}
.save {SAVES}
.option reltol=1e-4
.tran 1p {TSTOP} 0 5p
.end
