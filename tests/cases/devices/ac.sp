* small-signal capacitance of one terminal of a device at a DC bias
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} width={WIDTH} length={LENGTH} diffusion={DIFFUSION}
.param rail={RAIL} held={HELD}
.temp {TEMPERATURE}
VRAIL rail 0 {rail}
VHELD held 0 {held}
VX x 0 DC {rail} AC 1
XM {DRAIN} {GATE} {SOURCE} rail {MODEL} w={width} l={length} ng=1 ad={width*diffusion} as={width*diffusion}
+ pd={2*(width+diffusion)} ps={2*(width+diffusion)} m=1
.ac lin 1 {FREQUENCY} {FREQUENCY}
.end
