* sg13g2_inv_1 driven by a straight ramp and loaded by a second sg13g2_inv_1
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} tr={TR} start={START}
.param far={vdd-start} ramp={tr/0.6} tstart=0.1n
.temp {TEMPERATURE}
VVDD vdd 0 {vdd}
VIN a 0 PWL(0 {start} {tstart} {start} {tstart+ramp} {far})
X1 y a vdd 0 sg13g2_inv_1
X2 z y vdd 0 sg13g2_inv_1
* a source that holds the output at its starting rail, or nothing
{HOLD}
.save v(a) i(vin)
.option reltol=1e-4
.tran 1p {tstart+ramp+0.5n} 0 1p
.end
