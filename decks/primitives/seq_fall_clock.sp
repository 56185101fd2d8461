* SeqFall, clock mode: a transmission gate opens onto an inverter whose NMOS holds its side low, against a keeper on the clock
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} tr={TR} cl={CL} ceq={CEQ} tstart={TSTART} tstop={TSTOP}
.param weq={WEQ} wparallel={WPARALLEL} wop={WOP}
.param lch={CHANNEL_LENGTH} ldiff={DIFFUSION}
.temp {TEMPERATURE}

.subckt nch d g s b w=1u
XM d g s b sg13_lv_nmos w={w} l={lch} ad={w*ldiff} as={w*ldiff} pd={2*(w+ldiff)} ps={2*(w+ldiff)}
.ends
.subckt pch d g s b w=1u
XM d g s b sg13_lv_pmos w={w} l={lch} ad={w*ldiff} as={w*ldiff} pd={2*(w+ldiff)} ps={2*(w+ldiff)}
.ends

VVDD vdd 0 {vdd}
VIN in 0 PWL({INPUT_WAVE})
VINB inb 0 PWL({COMPLEMENT_WAVE})
XINV inverted vdd 0 0 nch w={2*weq}
XINVOFF inverted vdd vdd vdd pch w={2*weq}
XSW out in inverted 0 nch w={2*weq}
XPARALLEL out inb inverted vdd pch w={wparallel}
XOP out in vdd vdd pch w={wop}
CL out 0 {cl}
CEQ out 0 {ceq}
.save v(in) v(out)
.option reltol={RELTOL} trtol={TRTOL}
.tran {PRINT_STEP} {tstop} 0 {MAXSTEP}
.end
