* sg13g2_inv_1 driven by one edge of the normalised driver waveform
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} tr={TR} cl={CL}
.param tstart=0.1n
.param tstop={tstart+tr*{LENGTH}+1n+cl*10e3}
.temp {TEMPERATURE}
VVDD vdd 0 {vdd}
VIN a 0 PWL({PWL})
X1 y a vdd 0 sg13g2_inv_1
CL y 0 {cl}
.save v(a) v(y)
.option reltol=1e-4
.tran 1p {tstop} 0 1p
.end
