# VTC output inverter drew crowbar current

The decision stage's output only falls to its tail node (0.6 to 1.0 V). A plain inverter on that node drew 230 uA at fast_hot.

Fix: a PMOS common-source stage restores the rail before the inverters.
