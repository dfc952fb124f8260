# Drawn tuning DAC

The tuning DAC (tdac) is drawn by `layout/draw.py` in the netlist-driven style of the trap leaves. Every device of ip/tdac.sp has its own column, and every net has its own metal 4 track in the channel between a lower row of NMOS and passives and an upper row of PMOS. You draw it with `make layout`, or alone with

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py -rd cell=tdac -rd out=build/layout
```

The cell is 883 um by 130 um (114,500 um²). `make layout-png` renews its snapshot in doc/layout_tdac.png. The schematic carries no estimated wire loads any more. The output network xrt and xct is part of the design and is drawn.

## Lower row

The NMOS and the passives are placed from left to right in this order:

| columns | devices |
|---|---|
| 1 | reference diode xmr |
| 2 | left dummy |
| 3 to 17 | the 15 unit mirrors xmu |
| 18 | right dummy |
| 19 | base mirror xbm |
| 20 to 34 | cascode bias (xcm, xcd, xce) and the NMOS of the code inverters |
| 35 to 49 | the 15 dump switches xoff |
| 50 to 64 | the 15 output switches xon |
| 65 | base cascode xbc |
| 66, 67 | output network xrt and xct |

Every device on iout sits at the right end of the row, next to the output network, so the iout track is short. It is the channel's lowest track, with an empty track above it, and each output switch's drain riser stands four pitches from its source riser. The unit nodes (cs) run from the mirrors to their switches on tracks of their own.

The unit mirrors follow the bits 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, so the mirrors of every bit have their centroid at the middle of the array, where the bit-0 unit sits. A dummy NMOS of a unit mirror's size (8 um by 6 um) closes the array at each end, with every terminal on vss. LVS drops the dummies as shorted devices, and they do nothing in the extracted netlist. A substrate tap on vss runs under the whole row.

## Upper row

The PMOS have their bodies on two nets, so they are drawn in two n-wells, each with its own n-tap on its body net. The wells are 1.8 um apart (NW.b1).

| well | body and tap | devices |
|---|---|---|
| left | vdd | xcp, xcq, xf0p to xf3p |
| right | vcb | xn0p to xn3p, xp0p to xp3p |

xcp and xcq are single fingers 48 um tall, so the tap along the top of the vdd well lies more than 20 um from the bottom of that well (LU.a). Where a well holds a finger that tall, `layout/draw.py` adds a 1 um n-tap column to the right of every device of the well, butted on the tap above. The vcb well needs no columns. A leaf whose PMOS share one body net and have short fingers draws exactly as before: gm_pair gives the same GDS, and ai24 and ai52 give the same GDS from copies without their wire loads.

## Sign-off

`signoff run signoff/tdac.toml -j 2` ended SIGNOFF PASS. The kit's DRC deck found no error, LVS matched, and the one row held on the extracted layout at the three corners. The row asks benches/dac.sp (the DAC alone, 50 uA in, output held at vdd − 0.5 V) for a least step of at least 1 uA over the 16 codes, which is half a unit.

| corner | least step, extracted layout | least step, schematic |
|---|---|---|
| tt (1.2 V, 27 °C) | 1.8734 uA | 1.8734 uA |
| ss_hot (1.08 V, 85 °C) | 1.8562 uA | 1.8562 uA |
| ff_cold (1.32 V, −40 °C) | 1.8875 uA | 1.8875 uA |

The schematic column comes from `signoff sim signoff/tdac.toml dac --corner tt,ss_hot,ff_cold --schematic`. The bench takes an operating point at each code, so the extracted capacitance does not move it. A drawing slip does move it. With one bit-3 unit's output on vdd in a scratch copy of the schematic, the least step read 0.00 uA at tt (`signoff sim --schematic`), while the code-8 current moved by only 2.8 %.

## Extracted capacitance

The figures below come from `signoff extract signoff/tdac.toml tdac` (capacitance only), which gives the same netlist as the sign-off run. The total counts the coupling to every other net.

| net | removed wire load | extracted total | to vss | to vdd | to the 15 unit nodes |
|---|---|---|---|---|---|
| iout | 3 fF | 57 fF | 28 fF | 0 fF | 13 fF |
| irefd | 2 fF | 650 fF | 620 fF | 0 fF | 17 fF |
| vcb | 2 fF | 114 fF | 18 fF | 34 fF | 1 fF |

irefd is a mirror gate fed from a current, and vcb is a bias node, so their load only slows their settling. The load on iout is a different matter, because iout is the active inductor's mirror gate IT. See the note "Drawn DAC loads IT with 215 fF", whose first drawing put 215 fF there.
