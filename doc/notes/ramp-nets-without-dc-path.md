# Ramp compared nets that have no DC path

## Seen

With ai24, ai52 and tdac drawn, the whole-circuit ramp bench read op_dev_mv of 318 to 347 mV at every corner (`signoff run signoff/tafnotch.toml`), where the schematic had read 0.0002 mV. The node was xdut.xtrap52.xai.net_20_81_5_65 at every corner.

## Cause

The capacitance-only extraction gives the body of each rppd, and one small piece next to the DAC's output resistor, a node of its own that reaches ground only through a 1e15 ohm Rfloat. There are 8 such nodes in the whole circuit. Such a node has no operating point to return to: the operating point puts it where gmin leaves it, and after a ramp it keeps whatever charge the coupling capacitances left on it.

## Fix

The ramp measurement reads the run's cells.spice, leaves out every net tied to ground by an Rfloat of 1e12 ohm or more, and prints how many it left out. Every other node is still compared. Two tests in tests/test_post.py cover it: a listed floating net is left out, and the same net is still caught when the netlist does not list it. Measured again on the run's own ramp records, op_dev_mv reads 0.0002 / 0.014 / 0.0009 / 0.0003 mV (tt / ss_hot / ss_cold / ff_cold).
