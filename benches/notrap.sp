* tafnotch without its traps
* Every node of the copy ends in n, so that it can sit beside the harness's whole circuit.

* source, 1 V EMF behind a silent 50 ohm
vsrcn srcn 0 dc 0 ac 1
rsrcn srcn rfinn 50 noisy=0

* reference current as the harness feeds it
irefn vdd irefn 100u
rirefn vdd irefn 200k

* signal path and bias
xmatchn rfinn gn 0 inmatch
xstagen gn dn vb1n vcasn vdd 0 gainstage
xdrvn dn outn vbsfn vdd 0 sfdrv
xbiasn irefn vb1n vcasn ir24n ir52n vbsfn vdd 0 bias

* wire loads of the top level
xwire_gn gn 0 cparasitic c=4f
xwire_dn dn 0 cparasitic c=15f
xwire_outn outn 0 cparasitic c=8f

* mixer-input model
cmixn outn 0 200f
rmixn outn 0 2k noisy=0

* bias outputs of the copy go to stand-ins for the DAC references
xrefn24 ir24n ir24n 0 0 sg13_lv_nmos w=2u l=1u
xrefn52 ir52n ir52n 0 0 sg13_lv_nmos w=2u l=1u
