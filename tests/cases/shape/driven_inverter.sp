* sg13g2_inv_1 driven by another sg13g2_inv_1 on a straight ramp, with extra load on the driver's output
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} tr={TR} cl={CL} cx={CX}
.param ramp={tr/0.6} tstart=0.1n hold={1n+cl*10e3}
.param tstop={tstart+2*ramp+2*hold}
.temp {TEMPERATURE}
VVDD vdd 0 {vdd}
VIN s 0 PWL(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+ramp+hold} {vdd} {tstart+2*ramp+hold} 0)
X0 a s vdd 0 sg13g2_inv_1
CX a 0 {cx}
X1 y a vdd 0 sg13g2_inv_1
CL y 0 {cl}
.save v(a) v(y)
.option reltol=1e-4
.tran 1p {tstop} 0 1p
.end
