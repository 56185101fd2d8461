* {TITLE}
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} width={WIDTH} length={LENGTH} diffusion={DIFFUSION}
.param rail={RAIL} sweep={SWEEP}
.param far={vdd-rail}
.temp {TEMPERATURE}
VRAIL rail 0 {rail}
VON on 0 {far}
VX x 0 PWL(0 {far} {sweep} {vdd/2})
XM x on rail rail {MODEL} w={width} l={length} ng=1 ad={width*diffusion} as={width*diffusion}
+ pd={2*(width+diffusion)} ps={2*(width+diffusion)} m=1
.save v(x) i(vx)
.tran {MAXSTEP} {sweep} 0 {MAXSTEP}
.end
