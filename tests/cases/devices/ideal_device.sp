* ideal stand-in for a device, with capacitors of known value and a resistor that conducts while the gate is on
.subckt ideal_device d g s b w=1u l=0.13u ng=1 m=1 ad=0 as=0 pd=0 ps=0
CG g b {1.5e-9*w}
CD d b {0.8e-9*w+0.3e-15}
CS s b {0.6e-9*w+0.2e-15}
* 5 kohm um once the gate is 1.2 V away from the bulk
BON d s I=(v(d)-v(s))*abs(v(g)-v(b))*{w/(1.2*5e-3)}
.ends
