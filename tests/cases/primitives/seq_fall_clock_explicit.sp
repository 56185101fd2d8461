* SeqFall, clock mode, with the pass device written out at width wpass and both devices of the inverter at wdriver
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} tr={TR} cl={CL} ceq={CEQ} tstart={TSTART} tstop={TSTOP}
.param wpass={WPASS} wdriver={WDRIVER} wparallel={WPARALLEL} wop={WOP}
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
XINV inverted vdd 0 0 nch w={wdriver}
XINVOFF inverted vdd vdd vdd pch w={wdriver}
XSW out in inverted 0 nch w={wpass}
XPARALLEL out inb inverted vdd pch w={wparallel}
XOP out in vdd vdd pch w={wop}
CL out 0 {cl}
CEQ out 0 {ceq}
.save v(in) v(out)
.option reltol={RELTOL} trtol={TRTOL}
.tran {PRINT_STEP} {tstop} 0 {MAXSTEP}
.end
