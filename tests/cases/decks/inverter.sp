* sg13g2_inv_1 driven by a straight ramp
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} tr={TR} cl={CL}
.param ramp={tr/0.6} tstart=0.1n
.param tstop={tstart+2*ramp+1n+cl*10e3}
.temp 25
VVDD vdd 0 {vdd}
VIN a 0 PWL(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+ramp+cl*5e3+0.5n} {vdd} {tstart+2*ramp+cl*5e3+0.5n} 0)
X1 y a vdd 0 sg13g2_inv_1
CL y 0 {cl}
.save v(a) v(y)
.option reltol=1e-4
.tran 1p {tstop} 0 5p
.end
