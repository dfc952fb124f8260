* Matched 3 dB pi pad for 50 ohm
.param att={pow(10, 0.15)}
.param rshunt={50*(att+1)/(att-1)}
.param rseries={50*(att*att-1)/(2*att)}

.subckt pad3db in out
rin in 0 {rshunt}
rmid in out {rseries}
rout out 0 {rshunt}
.ends pad3db
