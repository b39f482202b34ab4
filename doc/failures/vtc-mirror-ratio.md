# VTC mirror ratios moved across corners

A 1.25 um NMOS diode mirrored into 11.5 um sinks gave ratios from 1.06 to 1.5 times nominal over the corners, because narrow devices shift threshold.

Fix: every mirror device is built from equal fingers, 1.5 um for NMOS and 3 um for PMOS.
