# Drawn tuning DAC

The tuning DAC (tdac) is drawn by `tdac_leaf` in `layout/draw.py`. Its 74 long mirror units stand in a two-dimensional common-centroid array, ringed by dummy units, above a periphery that holds the switches, the cascode bias, the code inverters and the output network. You draw it with `make layout`, or alone with

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py -rd cell=tdac -rd out=build/layout
```

The cell is 97.8 um wide and 164.2 um tall, so its bounding box is 16,049 um² and its aspect ratio 1.68. The one-row drawing it replaces was 883 um by 130 um. The snapshot in doc/layout_tdac.png is drawn from build/layout/tdac.gds by

```
klayout -zz -r layout/snapshot.py -rd gds=build/layout/tdac.gds -rd png=doc/layout_tdac.png
```

![tdac](../layout_tdac.png)

## Mirror array

Every unit is an NMOS of one finger, 8 um by 6 um, and the array has 9 rows of 13 units at a pitch of 7.4 um by 12.55 um. The outer ring holds 40 dummy units and 3 more dummies close the inner corners, so the array holds 117 units. The map below shows the rows from the top, with R for the reference diode xmr, B for the base mirror xbm, C for the cascode-bias copy xcm, a digit for the switched unit of that bit (xmu of xu0_0 to xu3_7) and a dot for a dummy.

```
. . . . . . . . . . . . .
. . B C B B C R R C R . .
. B B R R 3 3 3 B B R R .
. B R B R 2 3 2 B R B R .
. B R B R 1 0 1 R B R B .
. R B R B 2 3 2 R B R B .
. R R B B 3 3 3 R R B B .
. B R C R R C B B C B . .
. . . . . . . . . . . . .
```

The 15 switched units fill the middle 3 columns of the 5 middle rows, with the bit-0 unit at the centre and the units of each other bit placed point-symmetrically about it. The reference and base units are placed in pairs that mirror each other about the centre, alternating between the two devices from the centre outwards. The base mirror has 27 units, so its last unit faces a dummy in the opposite corner. The 6 units of xcm sit in the second and second-to-last rows, because a row that also holds three switched units would otherwise need a fifth track.

| group | units | centroid (row from the bottom, column from the left) |
|---|---|---|
| bits 0, 1, 2 and 3 | 1, 2, 4, 8 | 4, 6 |
| xmr | 26 | 4, 6 |
| xcm | 6 | 4, 6 |
| xbm | 27 | 3.89, 5.81 |

The gates of each row's units are joined by a metal 1 line under the row, and the lines are joined on metal 3 in the gap left of column 3, where the port irefd is labelled. A reference unit ties its drain to this line. The sources run up on metal 1 to a substrate tap above each row, and the taps are joined by a metal 1 bar at the left edge. Each other drain rises to one of four metal 2 tracks above its row, and every track runs to a metal 3 column of its net. There is one column for each unit node (cs), standing over its switches, one column for bs over the base cascode and one for cbn at the left edge. A dummy has every terminal on vss, so LVS drops it.

## Switches and output

The output and dump switches of all 15 units share one diffusion of 30 fingers, 0.5 um by 0.13 um each. The diffusions run vdd, dump gate, cs, output gate, iout, and then the same mirrored for the next unit. The units are ordered by bit (eight of bit 3 first, bit 0 last), so the gate nets b3p to b0n lie on two metal 2 bus rows under the diffusion, cut into one segment for each bit. The base cascode xbc (9 fingers of 1.5 um) stands beside the switches. The iout diffusions and the lower strap of xbc are joined by a metal 2 strap 22 um long, and a single riser takes iout down to its own track, which is the lowest of the channel with an empty track above it. The series resistor xrt sits right under that riser, so the iout track is a short stub. A substrate tap runs over the switch row.

## Periphery

Under the array, the upper row holds the vdd well of the full-swing inverters' PMOS (xf0p to xf3p), the vcb well (xn0p to xp3p) and the switch row. Over the two wells lies the PMOS mirror of the cascode bias, in a well of its own: xcp and xcq are single fingers of 48 um lying along x, with an n-tap between them that both sources face. Their gates and the drain of the diode xcp meet in a metal 1 column at the right end. The lower row holds xce, also one finger lying on its side, at the bottom left, with xcd and xf0n to xf3n over it, then xn0n to xp3n, the series resistor xrt and the capacitor xct. Each NMOS of an inverter stands under its PMOS where the risers allow it. Between the rows, 23 rows of metal 4 tracks carry the nets, and where two nets' spans stay apart they share a row (cdm and tl do).

| tracks, bottom to top | nets |
|---|---|
| 1 and 2 | iout; empty |
| 3 and 4 | vss; cdm and tl |
| 5 to 20 | b0, b0f, b0n, b0p, then the same for bits 1 to 3 |
| 21 to 23 | vcb, cbn, vdd |

Every device is drawn with the fingers the schematic gives it, so the extracted DAC and the schematic agree at the operating point (see "Folded bias devices moved the DAC output" below).

## Sign-off

`signoff run signoff/tdac.toml -j 2` ended SIGNOFF PASS. The kit's DRC deck found no error, LVS matched, and the least-step row held on the extracted layout at the three corners. The row asks benches/dac.sp (the DAC alone, 50 uA in, output held at vdd − 0.5 V) for a least step of at least 1 uA over the 16 codes.

| corner | least step, extracted layout | least step, schematic |
|---|---|---|
| tt (1.2 V, 27 °C) | 1.8734 uA | 1.8734 uA |
| ss_hot (1.08 V, 85 °C) | 1.8562 uA | 1.8562 uA |
| ff_cold (1.32 V, −40 °C) | 1.8875 uA | 1.8875 uA |

The configuration also holds the drawn area. The row `tdac_area` takes the bounding box that LVS reports (16 049 um²) against 20 000 um², and the planted fault tests/faults/tdac_spread_units.patch, which sets the units 12 um apart, must fail it. `signoff run signoff/tdac.toml -j 1` with both ended SIGNOFF PASS (6 checks passed, the fault included).

The schematic column comes from `signoff sim signoff/tdac.toml dac --corner tt,ss_hot,ff_cold --schematic`. The bench takes an operating point at each code, so the extracted capacitance does not move it.

## Extracted capacitance

The figures below come from `signoff extract signoff/tdac.toml tdac` (capacitance only), which gives the same netlist as the sign-off run. The total counts the coupling to every other net. The one-row drawing gave 57 fF on iout, 650 fF on irefd and 114 fF on vcb.

| net | extracted total | to vss | to vdd | to the 15 unit nodes |
|---|---|---|---|---|
| iout | 12 fF | 3 fF | 2 fF | 2 fF |
| irefd | 549 fF | 506 fF | 0 fF | 15 fF |
| vcb | 43 fF | 6 fF | 4 fF | 0 fF |

iout keeps 3 fF to bs, from the base cascode's straps. irefd is a mirror gate fed from a current, and vcb is a bias node, so their load only slows their settling.

## Effect on the traps

Note that iout is the active inductor's mirror gate IT, and the load there sets the trap's loss (see the note "DAC output loading sets the trap loss"). The trap caps and the inductors' port shunts were tuned with the one-row drawing in place, whose iout carried 45 fF more. The trap benches were run at tt on the drawn leaves, before and after this drawing, each after `make layout`:

```
signoff sim signoff/tafnotch.toml trap24 --corner tt --samples 0 --out RUN
signoff sim signoff/tafnotch.toml trap52 --corner tt --samples 0 --out RUN
```

| figure at code 8 | one-row drawing | array |
|---|---|---|
| trap24 f0 (`f0_c8_ghz`) | 2.4429 GHz | 2.4439 GHz |
| trap24 Q (`q_c8`) | 19.04 | 17.03 |
| trap24 Re Z at f0 (`r0_c8_ohm`) | 17.70 ohm | 19.78 ohm |
| trap52 f0 (`f0_ghz_c8`) | 5.3119 GHz | 5.3198 GHz |
| trap52 Q (`q_c8`) | 4.385 | 3.881 |
| trap52 Re Z at f0 (`rz_ohm_c8`) | 332.2 ohm | 374.8 ohm |

The notches move up by 0.04 % (trap24) and 0.15 % (trap52), and both traps lose about a tenth of their Q, because the lighter load on IT raises the inductors' loss. trap24's step rows held at tt (largest step 2.21 %, least step 1.16 %). The whole circuit was not run on the new drawing.

## Problems met

### Folded bias devices moved the DAC output

The first array drew xce (40 um by 4 um) and the PMOS mirror xcp and xcq (48 um by 2 um) as four fingers each, to keep the rows low. LVS merged the fingers, but the extracted DAC gave 1.6 % more current at every code (least step 1.9037 uA at tt), and trap24's f0 at code 8 rose by 0.9 % instead of 0.04 %. Scratch copies of the schematic with ng=4 gave 1.4 % of it for xce alone and 0.2 % for xcp and xcq. xce sets the cascodes' source level, which is the units' drain voltage, so a shift in its gate voltage reaches their current. The three devices are now drawn as single fingers lying along x, which keeps the rows low as well.

### Switches out of reach of a substrate tap

The switch row and xbc lay more than 20 um from the nearest substrate tie, which were the array's lowest tap above them and the lower row's tap below (LU.b). A substrate tap now runs over the switch row and is joined to the array's lowest tap on metal 1.

### Risers of one net nearly in line

After the channel rows were packed, a riser of b3n from the lower row and one from the switches' bus stood 0.33 um apart. The router gives two risers of a net that close a single via, so the lower one was left open (LVS reported b3n and b3p split) and their metal 3 left a notch (M3.b). The placement now keeps two risers of one net either in line or a full riser pitch apart.

### Minimum metal area

The bus segment of bit 0 carries a single gate, and the iout track joins two risers in line, so both fell under the minimum area (M2.d, M4.d). The segment is padded to 0.5 um and the iout stub to 0.6 um.
