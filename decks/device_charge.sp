* {TITLE}
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} width={WIDTH} length={LENGTH} diffusion={DIFFUSION}
.param rail={RAIL} start={START} held={HELD} edge={EDGE}
.param far={vdd-start}
.temp {TEMPERATURE}
VRAIL rail 0 {rail}
VHELD held 0 {held}
VX x 0 PWL(0 {start} {edge} {start} {2*edge} {far})
XM {DRAIN} {GATE} {SOURCE} rail {MODEL} w={width} l={length} ng=1 ad={width*diffusion} as={width*diffusion}
+ pd={2*(width+diffusion)} ps={2*(width+diffusion)} m=1
.save v(x) i(vx)
.tran {MAXSTEP} {3*edge} 0 {MAXSTEP}
.end
