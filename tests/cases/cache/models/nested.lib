* nested model file
.param vth0=0.35
