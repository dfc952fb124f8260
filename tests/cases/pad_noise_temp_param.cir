* 3 dB pad at 85 C, source resistor given temp=16.85
.include pad3db.lib
vsrc src 0 dc 0 ac 1
rsrc src in 50 temp=16.85
xpad in out pad3db
* Keep the load silent, so that only the pad adds noise
rload out 0 50 noisy=0
.temp 85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 3 1g 5g
setplot noise1
wrdata pad_noise_temp_param.txt inoise_spectrum onoise_spectrum
.endc
.end
