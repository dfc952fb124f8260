tafnotch noise figure
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* Keep the source resistor silent: inoise is then the added noise alone, and the
* figure is referred to a 290 K source at every corner. ngspice takes temp= on a
* resistor relative to TNOM, so it cannot hold the source at 290 K.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0

* the same IP without its traps, to take their noise cost
.include $ROOT/benches/notrap.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(out) vsrc lin 21 3.5e9 4.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
noise v(outn) vsrcn lin 21 3.5e9 4.5e9
setplot noise3
wrdata noise_notrap.txt inoise_spectrum
.endc
.end
