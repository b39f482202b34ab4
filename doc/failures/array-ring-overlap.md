# Array devices placed with shared guard rings

The first drawing of the unit placed each generated device so that its guard ring overlapped its neighbour's by one ring width, to save area. Magic's full DRC of the unit then reported several hundred errors, most of them "This layer can't abut or partially overlap between subcells", plus tap and diffusion spacing errors where the rings crossed (run of layout/delay_array.tcl on the unit alone).

Cause: every device is its own generated cell, and Magic refuses diffusion, tap and contact layers that partly overlap across cells. A part of the errors came from `getcell`, which takes its coordinates in the current snap units, and the MIM generator leaves the snap at internal units, so the devices placed after it landed at half their coordinates.

Fix: the devices stand 0.4 um apart with their own rings, the pfet row gets one n-well across the whole unit, and every placement sets `snap internal` first. The unit is 32.4 um wide.
