* driver inverter of the cells' common size on a mid-range load, one output edge each way
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} tr={TR} cl={CL}
.param wn={WN} wp={WP} len={LEN} diffusion={DIFFUSION}
.param ramp={tr/0.6} tstart=0.1n hold=1n
.param tstop={tstart+2*ramp+2*hold}
.temp {TEMPERATURE}
VVDD vdd 0 {vdd}
VIN a 0 PWL(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+ramp+hold} {vdd} {tstart+2*ramp+hold} 0)
XN y a 0 0 sg13_lv_nmos w={wn} l={len} ng=1 m=1 ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
XP y a vdd vdd sg13_lv_pmos w={wp} l={len} ng=1 m=1 ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
CL y 0 {cl}
.save v(a) v(y)
.option reltol=1e-4
.tran {MAXSTEP} {tstop} 0 {MAXSTEP}
.end
