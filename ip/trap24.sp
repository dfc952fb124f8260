* tafnotch series trap, 2.44 GHz
.subckt trap24 d c0 c1 c2 c3 iref vdd vss
xc d a cap_cmim w=11.3u l=11.3u    $ centres code 8 at 2.44 GHz on the drawn ai24 and tdac
xai a it vdd vss ai24
xdac it iref c0 c1 c2 c3 vdd vss tdac

* level wire load
xwa a vss cparasitic c=5f
xwt it vss cparasitic c=2f
.ends trap24
