# Drawn array twice as slow as its schematic

The first drawn array (layout/delay_array.tcl, DRC and LVS clean) gave a unit delay of 557 ps and a line current of 1006 uA at typical without mismatch, against about 260 ps and 488 uA from the schematic (`signoff sim signoff/delay_array.toml array_inl --corner typical --samples 0`, run folder /tmp/layout-runs/inl_nom). The endpoint INL stayed small (0.027 LSB, DNL 0.018 LSB), with an LSB of 551 ps.

Cause: wiring. The capacitance extraction puts 21.5 fF of wiring on each unit's middle node and 32.5 fF on each tap, against 44.8 fF and 49.9 fF of devices and MIM on those nodes in the schematic. Each unit routes every net on metal3 tracks in a channel between its nfet and pfet rows. A net used by both rows has a track in each half joined by a column at the unit's edge, and a tap adds a metal4 riser through the pfet row and a half-unit run between the rows. Most of that metal runs 0.3 um beside the bias and clear tracks.

Fix: open. The middle node should stay local to the unit (no channel track), the in and out tracks should be shortened to the span of their devices, and the unit should be narrowed so that the link between rows is shorter.
