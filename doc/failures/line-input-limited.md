# Narrow inputs, not the sources, set the unit current

The narrow lvt PMOS input of the rising inverter limited the charging current, so its mismatch dominated the unit delay, and enlarging the starving sources (12 to 48 um) did not help.

Fix: wide inputs, which gave 0.46% sigma at 250 ps. The inputs' gate capacitance is now most of each node, so MIM is only a third of the unit load and the line draws about 430 uA at typical, against 100 uA planned. Both are open.
