* InvFall at a 4 um NMOS, a 0.2 um PMOS, 0.5 fF and a 2.6 ns input transition
* Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2: ngspice -b invfall_negative_delay.sp
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 tr=2.6n ramp={tr/0.6} wn=4u wp=0.2u
VVDD vdd 0 {vdd}
VIN in 0 PWL(0 0 0.1n 0 {0.1n+ramp} {vdd})
XN out in 0 0 sg13_lv_nmos w={wn} l=0.13u ad={0.34u*wn} as={0.34u*wn} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={0.34u*wp} as={0.34u*wp} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
CL out 0 0.5f
.tran 1p 6n 0 5p
.control
run
meas tran tin when v(in)=0.6 rise=1
meas tran tout when v(out)=0.6 fall=1
meas tran vin find v(in) when v(out)=0.6 fall=1
let delay_ps=(tout-tin)*1e12
print delay_ps
.endc
.end
