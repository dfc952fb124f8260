* ai24 active inductor alone
vdd vdd 0 {vdd}

* sink the code-8 DAC current of the trap24 bench from IT
iit it 0 dc 67.5u

* drive the port with a small-signal current and leave its dc level to the cell
iin 0 a dc 0 ac 1
xdut a it vdd 0 ai24

.control
set num_threads=1

* print the port and mirror-gate levels
op
let va_v = v(a)
let vit_v = v(it)
print va_v vit_v

* read the inductance and loss at 2 GHz and the port's self-resonance
ac dec 200 0.5e9 20e9
let za = v(a)
let xa = imag(za)
let ra = real(za)
let lnh = 1e9 * xa / (2 * pi * frequency)
let fghz = real(frequency) / 1e9
meas ac l_2g_nh find lnh at=2e9
meas ac r_2g_ohm find ra at=2e9
meas ac f_self_ghz find fghz when xa=0 fall=1
.endc
.end
