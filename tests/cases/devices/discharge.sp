* a large capacitor discharged through one device with its gate on
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} width={WIDTH} length={LENGTH} diffusion={DIFFUSION}
.param rail={RAIL}
.param far={vdd-rail}
.temp {TEMPERATURE}
VRAIL rail 0 {rail}
VON on 0 {far}
XM x on rail rail {MODEL} w={width} l={length} ng=1 ad={width*diffusion} as={width*diffusion}
+ pd={2*(width+diffusion)} ps={2*(width+diffusion)} m=1
CX x rail {CAPACITANCE}
* the operating point holds x at its initial value, so the run starts at VDD across the device
.ic v(x)={far}
.save v(x)
.tran 1p 20n 0 5p
.end
