# Drawn array twice as slow as its schematic

The first drawn array (layout/delay_array.tcl, DRC and LVS clean) gave a unit delay of 557 ps and a line current of 1006 uA at typical without mismatch, against about 260 ps and 488 uA from the schematic (`signoff sim signoff/delay_array.toml array_inl --corner typical --samples 0`, run folder a signoff sim folder outside CI). The endpoint INL stayed small (0.027 LSB, DNL 0.018 LSB), with an LSB of 551 ps.

Cause: wiring. The capacitance extraction puts 21.5 fF of wiring on each unit's middle node and 32.5 fF on each tap, against 44.8 fF and 49.9 fF of devices and MIM on those nodes in the schematic. Each unit routes every net on metal3 tracks in a channel between its nfet and pfet rows. A net used by both rows has a track in each half joined by a column at the unit's edge, and a tap adds a metal4 riser through the pfet row and a half-unit run between the rows. The in, middle and out tracks ran side by side, so about 6 fF of the middle node's load was coupling to its own unit's output, which moves the other way.

Fix, in part:

- The devices on the middle node stand next to each other in both rows, and the tap load devices sit beside the second inverter.
- The two tracks of in, middle and out meet on a short metal2 column inside their own span, not at the unit's edge. The middle node's tracks are the innermost pair, so its column is 0.7 um long.
- An empty track separates in, out and middle from each other and from the bias and clear tracks.
- The MIMs stand beside the devices of their node, so that no signal stub runs under a bottom plate.
- The pins sit over the in and out devices, and the top row is shifted so that both links between rows stay half a unit long.

| Extracted wiring (Magic, "c") | First cut | Now |
|---|---|---|
| middle node of a unit | 21.5 fF | 12.7 fF |
| tap | 32.5 fF | 19.3 fF |
| middle to own tap (coupling) | 6.1 fF | 0.7 fF |

With this wiring the unit delay is 418 ps at typical without mismatch (LSB 414 ps, 589 ps at slow_cold), and the line draws 964 uA (`signoff sim signoff/delay_array.toml array_inl --corner typical,slow_cold,fast_hot --samples 0 -j 2`, run folder a signoff sim folder outside CI). The delay is still 60% over the schematic's.

The middle node and the tap are still about 2.5 times over the budget of 5 fF and 8 fF. Most of what is left is metal2 stub length: the signal tracks sit above six bias, clear and starver tracks and the MIMs in the nfet half and below six in the pfet half, so each stub is 8 to 10 um long, and about 4.4 fF of the middle node and 6.6 fF of a tap go to vssa. Open: the bias and clear nets should leave the channel (along the rails on metal4, or under the rows), which would shorten every stub to a few um.

The line current fell only from 1006 uA to 964 uA while the wiring fell by 40%, so most of the excess over the schematic's 488 uA is not the charge of the wiring. Its cause is open.
