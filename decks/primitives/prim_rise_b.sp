* PrimRiseB: the PMOS next to the rail switches above one conducting PMOS of width weq
.lib cornerMOSlv.lib {CORNER}
.param vdd={VDD} tr={TR} cl={CL} ceq={CEQ} tstart={TSTART} tstop={TSTOP}
.param wsw={WSW} weq={WEQ} wop={WOP}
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
XEQ out 0 stack1 vdd pch w={weq}
XSW stack1 in vdd vdd pch w={wsw}
XOP out in 0 0 nch w={wop}
CL out 0 {cl}
CEQ out 0 {ceq}
.save v(in) v(out)
.option reltol={RELTOL} trtol={TRTOL}
.tran {PRINT_STEP} {tstop} 0 {MAXSTEP}
.end
