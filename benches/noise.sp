tafnotch noise figure
.include $ROOT/benches/harness.sp
vdd vdd 0 {vdd}

* Keep the source resistor silent: inoise is then the added noise alone, and the
* figure is referred to a 290 K source at every corner. ngspice takes temp= on a
* resistor relative to TNOM, so it cannot hold the source at 290 K.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0

* the same IP without its traps, to take their noise cost
vsrcn srcn 0 dc 0 ac 1
rsrcn srcn rfinn 50 noisy=0
irefn vdd irefn 100u
rirefn vdd irefn 200k
xmatchn rfinn gn 0 inmatch
xstagen gn dn vb1n vcasn vdd 0 gainstage
xdrvn dn outn vbsfn vdd 0 sfdrv
xbiasn irefn vb1n vcasn ir24n ir52n vbsfn vdd 0 bias
xwire_gn gn 0 cparasitic c=4f
xwire_dn dn 0 cparasitic c=15f
xwire_outn outn 0 cparasitic c=8f
cmixn outn 0 200f
rmixn outn 0 2k noisy=0

* bias outputs of the copy go to stand-ins for the DAC references
xrefn24 ir24n ir24n 0 0 sg13_lv_nmos w=2u l=1u
xrefn52 ir52n ir52n 0 0 sg13_lv_nmos w=2u l=1u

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
