* sg13g2_inv_1 of the kit, driven and loaded as the inverter primitives are
.lib cornerMOSlv.lib {CORNER}
{SUBCKT}
.param vdd={VDD} tr={TR} cl={CL} ceq={CEQ} tstart={TSTART} tstop={TSTOP}
.temp {TEMPERATURE}
VVDD vdd 0 {vdd}
VIN in 0 PWL({INPUT_WAVE})
X1 out in vdd 0 sg13g2_inv_1
CL out 0 {cl}
CEQ out 0 {ceq}
.save v(in) v(out)
.option reltol={RELTOL} trtol={TRTOL}
.tran {PRINT_STEP} {tstop} 0 {MAXSTEP}
.end
