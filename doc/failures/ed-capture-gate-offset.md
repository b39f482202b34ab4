# Asymmetric code-capture gate offset r against f

A series-PMOS NOR that combined the two chains' go nodes loaded them differently, which gave a 5 to 6 ps r/f offset and a step near zero width.

Fix: each chain drives its own inverter into a NAND.
