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

The line current fell only from 1006 uA to 964 uA while the wiring fell by 40%, so most of the excess over the schematic's 488 uA is not the charge of the wiring. It is the clear devices fighting the starvers while the heavily wired clear nets move slowly (see the note on clear devices fighting in the drawn array).

## Row tracks

We then took the bias and clear nets out of the channel (commit d4e3eea):

- vbn, clearn and rclearn run on metal4 row tracks over the nfet row, under the MIMs, which now stand 2.9 um above the bottom of the unit. vbp, clearb and rclearb run on metal3 row tracks over the pfet row. Every gate on them drops on metal2 to its row track.
- Gates tied to a rail (the tap load devices of units without a load, and every device of a dummy) drop straight to their rail, so the vssa and vdda tracks left the channel too.
- The channel holds only in, middle, out and the four starver nets, one track of each signal in each half next to its own row, with an empty track between signals and the starver nets in the middle. Of the orders tried, this one gave the shortest line delay (16 units in 5.55 ns, against 5.61 ns with the starver nets next to the rows, on the line alone with 5 uA into ib_line, outside signoff).
- The bias stripe reaches the rails of the first dummies through vias, and replica_in hops over the metal4 row tracks of the lower row on metal5.

The unit is 24.0 um high instead of 30.1 um, and the array's bounding box shrinks from 48,931 um2 to 41,536 um2 (as printed by `make layout`).

| Extracted wiring (Magic, "c") | First cut | 6e48169 | d4e3eea |
|---|---|---|---|
| middle node of a unit | 21.5 fF | 12.7 fF | 9.9 fF |
| tap | 32.5 fF | 19.3 fF | 15.3 fF |
| middle to own tap (coupling) | 6.1 fF | 0.7 fF | 0.3 fF |

The middle node and the tap are still twice over their budgets of 5 fF and 8 fF, for three reasons:

- The generated devices and the MIM top plates bring about 2.1 fF of their own metal and contacts to the middle node and 2.9 fF to a tap (Magic's extraction of the device cells alone), which leaves 3 fF and 5 fF for the wiring.
- The channel must keep 1.34 um above the replica's 4.1 um MIM (capm.11), and the nfets are at most 5.6 um high, so every nfet stub is still 4 to 8 um long.
- The stubs of neighbouring strips run side by side into the channel. About 3.3 fF of the middle node is coupling to the starver nets sn1, sn2, sp1 and sp2.

Meeting the budgets needs a denser unit: the input device and its starver sharing a diffusion, contacts joined on metal1 inside the device row, and the MIMs away from the channel.

Results of the row inl_nominal without mismatch, from `signoff sim signoff/delay_array.toml array_inl --corner typical,slow_cold,fast_hot --samples 0 -j 2` outside CI (6e48169 at typical and slow_cold as recorded above, its INL from the CI run of dc93c28, whose drawing is the same, and at fast_hot with `--corner fast_hot`; 76ec934 with `--corner typical` and, in a copy of its tree, `--corner slow_cold`):

| Commit | Corner | Unit delay (delta_ps) | LSB | Line and sampler current | INL |
|---|---|---|---|---|---|
| 6e48169 | typical | 418 ps | 414 ps | 964 uA | 0.018 LSB |
| 6e48169 | slow_cold | 589 ps | not recorded | not recorded | 0.020 LSB |
| 6e48169 | fast_hot | 333 ps | 327 ps | 1057 uA | 0.018 LSB |
| 76ec934 (replica clear at the replica) | typical | 420 ps | 414 ps | 924 uA | 0.023 LSB |
| 76ec934 | slow_cold | 590 ps | 579 ps | 683 uA | 0.095 LSB |
| d4e3eea (row tracks) | typical | 385 ps | 380 ps | 654 uA | 0.020 LSB |
| d4e3eea | slow_cold | 541 ps | 531 ps | 562 uA | 0.068 LSB |
| d4e3eea | fast_hot | 307 ps | 302 ps | 821 uA | 0.015 LSB |

The schematic gives 260 ps, 350 ps at slow_cold and 488 uA at typical.

At slow_cold d4e3eea misses the row, and so did 76ec934, which had moved clearb next to vbp in the channel. The code steps of d4e3eea fall from 538 ps at the low codes to 527 ps at code 15 and 510 ps at code 16, while one edge through the line alone steps from 541 ps to 551 ps from tap to tap (the same deck at slow_cold with every code state forced low before the first cycle, outside signoff). The units therefore grow faster from one conversion to the next. The starver bias nets carry about 5 pF of gates each behind 30 uA diodes, and every clear edge kicked them through about 50 fF of coupling between the clear and bias row tracks. Without those capacitors the single run steps 522 ps to 531 ps, 20 ps faster throughout.

## Rail shields

In the main units the slot of the replica's clear track now holds a rail track (vssa on metal4 in the nfet row, vdda on metal3 in the pfet row), which cuts the coupling of clearn to vbn from 50 fF to 12 fF and of clearb to vbp from 50 fF to 14 fF (commit 98ab43e). The clear nets gain the shields as load, so clearn rises to 162 fF and clearb to 171 fF. The middle node (10.0 fF), the tap (15.4 fF) and their coupling (0.3 fF) stay as in d4e3eea.

With the shields the row is met at slow_cold: 536 ps a unit, LSB 527 ps, 599 uA and an INL of 0.029 LSB (`signoff sim signoff/delay_array.toml array_inl --corner slow_cold --samples 0 -j 1` in a copy of the tree of 98ab43e, outside CI).

The whole configuration on 98ab43e (`signoff run -j 2 signoff/delay_array.toml`, outside CI) passed DRC in Magic and KLayout, LVS and the extraction, and gave the row inl_nominal:

| Corner | Unit delay (delta_ps) | LSB | Line and sampler current | INL |
|---|---|---|---|---|
| typical | 383 ps | 378 ps | 726 uA | 0.019 LSB |
| slow_cold | 536 ps | 527 ps | 599 uA | 0.029 LSB |
| fast_hot | 306 ps | 300 ps | 1001 uA | 0.019 LSB |

The planted tap8 detour, which now adds 55 fF to a 15 fF tap, was caught at every corner (0.34, 0.37 and 0.33 LSB). Signoff holds the row open while the bench's neighbours are schematics.

The shields cost current, because the slower clear edges lengthen the fight described in the note on clear devices fighting (726 uA against 654 uA at typical and 1001 uA against 821 uA at fast_hot without them). The unit delay is still 47% over the schematic's at typical. The replica is not yet interleaved with the main line.
