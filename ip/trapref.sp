* tafnotch trap reference
.subckt trapref ir24 ir52 vdd vss

* constant-gm core
xn1 n1 n1 vss vss sg13_lv_nmos w=40u l=7u ng=5            $ long and large: an offset against xn2 moves the current by 2*dvth/(i*r)
xn2 p n1 s vss sg13_lv_nmos w=320u l=7u ng=40             $ eight times xn1
xr s vss vss rppd w=2u l=22.4u                            $ about 3 kohm, 0.15 V at 50 uA
xp1 n1 p vdd vdd sg13_lv_pmos w=48u l=6u ng=6             $ long for matching, small enough to start within a microsecond
xp2 p p vdd vdd sg13_lv_pmos w=48u l=6u ng=6             $ diode of the core mirror

* trap outputs, one core current each
xo24 ir24 p vdd vdd sg13_lv_pmos w=48u l=6u ng=6           $ 50 uA into the trap24 DAC
xo52 ir52 p vdd vdd sg13_lv_pmos w=48u l=6u ng=6           $ 50 uA into the trap52 DAC

* start-up
* xsu holds node su high while the core is off, so xst pulls the mirror gate down
* and current flows into xn1. Once xn1 conducts, xsd pulls su to ground and xst is off.
xsu su vss vdd vdd sg13_lv_pmos w=0.3u l=20u              $ weak pull-up, under 1 uA
xsd su n1 vss vss sg13_lv_nmos w=2u l=1u                  $ many times stronger than xsu
xst p su vss vss sg13_lv_nmos w=1u l=1u                   $ start-up device

* wire load
xwp p vss cparasitic c=5f
xwn n1 vss cparasitic c=5f
.ends trapref
