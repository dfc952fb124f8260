# Drawn active inductors (ai24, ai52)

ai24 and ai52 are drawn by `layout/draw.py` from a plan of their own (`AI24_PLAN`, `AI52_PLAN`), not by the generic column placement of `netlist_leaf`. The schematics in `ip/` no longer carry wire loads. Both cells are DRC clean and match LVS, and `signoff run signoff/ai24.toml -j 2` and `signoff run signoff/ai52.toml -j 2` end in SIGNOFF PASS.

![ai24](../layout_ai24.png) ![ai52](../layout_ai52.png)

## Placement

The gyrator loop is drawn as two rows with a routing channel between them. Each PMOS of the loop sits above the NMOS it works with:

| column | PMOS (upper row) | NMOS (lower row) | nets |
|---|---|---|---|
| x side | xp4 | xm6 | x, s6 |
| port | xpa | xm4, xm7 | a, s6, y |
| g5 side | xm5 | xmd, xms | y, g5 |

The bias devices (xmc, xmcs, xpc, xp0) sit at the left end of both rows. The loop's resistors xrf and xrs lie in the channel itself, so their leads land on their own tracks. xrf spans the loop from the x column to the g5 column. The capacitors hang in a band below the substrate tap. The loop capacitor xcf sits under the loop with its plates led to the x and g5 columns, and the bypass capacitors (xdc, xcc, xcs) and the bias resistor xrc take the ends of the band.

Devices can be drawn upside down. The mirror PMOS (xpc, xp0, xp4, xpa) face their drains to the channel. xm7 faces its gate (y) to the channel, and xm5 keeps its gate (g5) next to it, because g5 is about ten times as sensitive as y (see below). Where a finger is 1.01 um or wider, the two source and drain straps run across the fingers' own ends instead of above them, which shortens the diffusion leads. This is the `inside` option of `Mos` and `place_mos`; its default is off, so gm_pair draws as before.

## Tracks and straps

Transistor terminals reach the metal 4 tracks on metal 3 risers. Capacitor plates reach them on metal 5 straps, which cross the NMOS row without meeting its risers. Each PMOS is moved right, 0.1 um at a time, until none of its risers meets a riser of another net from below.

| rows | nets |
|---|---|
| above the n-well tap | it, vdd |
| channel, top to bottom | sh; a; (empty); s6 and y; (empty); x and g5 |
| under the NMOS row | vc, vcd, vss |

x and g5 share the lowest channel row, x on the left and g5 on the right, so that the straps from xcf stay short. The empty rows keep the signal tracks apart. vss, vcd and vc run under the NMOS row and it and vdd above the PMOS row, so no full-width supply track runs next to a signal track.

## Extracted net capacitance

The table gives each net's total capacitance to all other nets in the netlist that `signoff extract signoff/ai24.toml ai24` (and ai52) writes, with Magic and parasitics "c". Device capacitances are in the device models and not in these figures.

| net | wire load removed | ai24 | ai52 |
|---|---|---|---|
| a | 2 fF | 8.1 fF | 7.1 fF |
| x | 2 fF | 11.5 fF | 9.4 fF |
| g5 | 1 fF | 8.9 fF | 6.9 fF |
| y | 1 fF | 7.2 fF | 5.9 fF |
| s6 | none | 6.3 fF | 4.8 fF |

Of x and g5, 1.4 fF (ai24) and 1.1 fF (ai52) lies between the two nets, across C_F, and adds to the 340 fF and 150 fF of C_F. The risers, straps and tracks alone account for 1.3 to 2.4 fF per net, which is close to the removed wire loads. This share was measured by extracting, with Magic as signoff runs it, a copy of each drawing without risers, straps and tracks. The rest is the devices' own finger metal and the plates of xcf, which the wire-load estimates did not carry. A lone 15 x 15 um cap_cmim, extracted the same way, has about 4 fF from its plates to the substrate.

x and g5 matter most, because C_F ties them together at RF and their sum sets the inductance. On the schematic at tt in the inductor testbench, 5 fF added on x or g5 raises ai24's inductance at 2 GHz by 1.6 nH (11 %). The same 5 fF on a, y or s6 raises it by at most 0.23 nH, and on y it lowers the loss at 2 GHz by 4.5 ohm. ai52 at 4 GHz moves by 2.2 nH for 5 fF on x or g5, and its loss by −14.5 ohm for 5 fF on y.

## The inductor alone

`benches/ai24.sp` and `benches/ai52.sp` hold the inductor alone. IT is fed by an ideal sink at the code-8 DAC current of the trap benches (67.5 uA for ai24, 67.4 uA for ai52), and the port is driven by a 1 A AC current with no DC. Each configuration has one row, the inductance at 2 GHz. ai52 is judged at 2 GHz as well. At ss_hot its port self-resonates near 4.8 GHz, and its reactance at 4 GHz then sits near the peak, where added capacitance hardly moves it.

| row | window | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| ai24_l_2g | 12 to 26.5 nH | 14.84 nH | 19.24 nH | 12.03 nH | schematic |
| | | 18.76 nH | 25.00 nH | 14.86 nH | extracted layout |
| ai52_l_2g | 7 to 22.5 nH | 9.79 nH | 16.30 nH | 7.61 nH | schematic |
| | | 12.33 nH | 20.49 nH | 9.36 nH | extracted layout |

The schematic figures come from `signoff sim signoff/ai24.toml ai24 --corner tt,ss_hot,ff_cold --schematic` (and ai52), the extracted ones from `signoff run signoff/ai24.toml -j 2` (and ai52). The self-resonance at tt falls from 5.64 to 4.81 GHz for ai24 and from 7.61 to 6.41 GHz for ai52. Each configuration plants one fault, the leaf drawn by the generic column placement. It reads 105 nH (ai24) and 52 nH (ai52) at tt and fails the row.

## Trap benches

All figures are at tt and code 8, from `benches/trap24.sp` and `benches/trap52.sp`. Each leaf version is one run:

| leaf | run |
|---|---|
| schematic | `signoff sim signoff/tafnotch.toml trap24 --corner tt --samples 0` (and trap52), with the schematics as committed now, without wire loads |
| former wire loads | the same on a scratch copy of the configuration whose ai24 and ai52 entries point at the schematics as they were before the wire loads were removed |
| drawn | the same on a scratch copy of `signoff/tafnotch.toml` with `[[cell]]` entries for ai24 and ai52 giving `layout = "build/layout/{cell}.gds"` and `parasitics = "c"` |

| trap | leaf | f0 | Re Z at f0 | Q | L at f0 | port capacitance |
|---|---|---|---|---|---|---|
| trap24 | schematic | 2.495 GHz | 3.28 ohm | 78.5 | 16.4 nH | 48.6 fF |
| trap24 | former wire loads | 2.418 GHz | 5.39 ohm | 49.3 | 17.5 nH | 50.4 fF |
| trap24 | drawn | 2.245 GHz | 5.71 ohm | 50.1 | 20.3 nH | 53.9 fF |
| trap52 | schematic | 5.500 GHz | −19.6 ohm | −37.0 | 21.0 nH | 54.6 fF |
| trap52 | former wire loads | 5.229 GHz | 12.5 ohm | 60.9 | 23.3 nH | 56.3 fF |
| trap52 | drawn | 4.767 GHz | 52.5 ohm | 16.0 | 28.0 nH | 63.5 fF |

The drawn leaves lower f0 at code 8 by 10 % (trap24) and 13 % (trap52) against the schematic. trap24 still reaches 2.44 GHz at code 14 (−0.4 %). trap52 reaches only 5.10 GHz at code 15, and its loss of 52.5 ohm lies above the window's X0/30. The note "Traps detuned by the drawn inductors" gives the cause and the fix. Note that `signoff/tafnotch.toml` has no layout entry for ai24 and ai52 yet, so the whole-circuit benches still simulate the schematics, which now carry no wire loads.

## Reproducing

    make layout
    signoff run signoff/ai24.toml -j 2
    signoff run signoff/ai52.toml -j 2
    signoff extract signoff/ai24.toml ai24

`make layout-png` renews the two snapshots above.
