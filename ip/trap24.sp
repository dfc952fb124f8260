* tafnotch series trap, 2.44 GHz
.subckt trap24 d c0 c1 c2 c3 iref vdd vss
xc d a cap_cmim w=14u l=14u    $ 296 fF, X0 near 220 ohm at 2.44 GHz
xai a it vdd vss ai24
xdac it iref c0 c1 c2 c3 vdd vss tdac

* level wire load
xwa a vss cparasitic c=5f
xwt it vss cparasitic c=2f
.ends trap24
