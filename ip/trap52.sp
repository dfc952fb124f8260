* tafnotch series trap, 5.25 GHz
.subckt trap52 d c0 c1 c2 c3 iref vdd vss
xc d a cap_cmim w=3.65u l=3.65u    $ centres code 8 at 5.25 GHz on the drawn ai52 and tdac, peaked node D
xai a it vdd vss ai52
xdac it iref c0 c1 c2 c3 vdd vss tdac

* level wire load
xwa a vss cparasitic c=5f
xwt it vss cparasitic c=2f
.ends trap52
