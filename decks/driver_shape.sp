* chain of the cells' common inverter, each stage on a mid-range load and driving the next; the shape is the fourth stage's output
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} tr={TR} cl={CL}
.param wn={WN} wp={WP} len={LEN} diffusion={DIFFUSION}
.param ramp={tr/0.6} tstart=0.1n hold=1n
.param tstop={tstart+2*ramp+2*hold}
.temp {TEMPERATURE}

.subckt stage y a vdd
XN y a 0 0 sg13_lv_nmos w={wn} l={len} ng=1 m=1 ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
XP y a vdd vdd sg13_lv_pmos w={wp} l={len} ng=1 m=1 ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
CL y 0 {cl}
.ends

VVDD vdd 0 {vdd}
VIN a 0 PWL(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+ramp+hold} {vdd} {tstart+2*ramp+hold} 0)
X1 b a vdd stage
X2 c b vdd stage
X3 d c vdd stage
X4 y d vdd stage
X5 z y vdd stage
.save v(a) v(y)
.option reltol=1e-4
.tran {MAXSTEP} {tstop} 0 {MAXSTEP}
.end
