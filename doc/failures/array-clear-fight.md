# Clear devices fighting in the drawn array

The extracted array drew about twice the schematic's line current, and 40% less wiring on the middle node and the taps had barely changed that. The devices are not the cause. LVS matches the extracted netlist of commit 6e48169 to the schematic device by device (kinds, sizes, terminals and bulks). With every wiring capacitor removed it draws the schematic's current to within 0.1% and delays 16 units within 2% of it (ngspice on the line alone, 5 uA into ib_line, one rising and one falling edge, outside signoff), and its static current with the line low or high equals the schematic's (303 uA with 30 uA into ib_line).

The excess comes from the wiring of the clear nets. When clear falls, line_in rises at once, but clearb and clearn follow only after their drivers have moved the wiring. Even with the wiring of commit d4e3eea (145 fF on clearb), the NOR's two series pfets take 1.2 ns to bring clearb past 1.5 V, and clearn is down only 1.4 ns after clear. Meanwhile the first unit's middle node has fallen, and its output is held low by the clear nfet against the 24 um pfet starver, which draws its full current. When clear rises again, every unit whose input is high fights its clear devices in the same way until the slow clear edges have passed. The starvers then carry their current from vdda to vssa through the clear devices.

We removed one group of wiring capacitors at a time from the extracted array and ran the array_inl deck, cut to 110 ns (codes 0 to 3), on copies of the run folder of `signoff sim signoff/delay_array.toml array_inl --corner typical --samples 0` at typical, outside signoff:

| Extracted array | Line and sampler current | Launch to mux output at code 0 (dtc_d0) | Unit delay, codes 0 to 3 |
|---|---|---|---|
| all wiring, commit 6e48169 | 852 uA | 2.27 ns | 411 ps |
| without the wiring of clear, clearn and clearb, 6e48169 | 407 uA | 1.12 ns | 393 ps |
| all wiring, commit d4e3eea | 538 uA | 1.81 ns | 380 ps |
| without the wiring of clear, clearn and clearb, d4e3eea | 391 uA | 1.08 ns | 369 ps |
| no wiring at all | 360 uA | 0.91 ns | 260 ps |

At 6e48169 the clear nets account for 445 uA of the 492 uA over the devices alone, and for 1.15 ns of launch delay. The replica's clear behaved the same way: rclearn and rclearb carried 187 fF and 250 fF, and on the line alone rclearn fell through half supply 3.4 ns after replica_in rose (0.23 ns in the schematic), which kept the replica's starvers on against its clear devices for that time. At d4e3eea it takes 0.96 ns, and the four replica units take 2.31 ns against 1.21 ns in the schematic (same runs).

## Fix in the drawing

- The replica's clear drivers stand at the right end of the lower row, next to the replica, and rclearn and rclearb run only through the replica units and the end dummies.
- The line's clear nets no longer run through the replica and the end dummies.
- The bias and clear nets left the channel for row tracks over the device rows (see the note on the drawn array's wiring load), with the replica's clear track between the bias track and the clear track, so that the clear tracks no longer run beside vbn and vbp along the whole array.
- In the main units a rail track fills the slot of the replica's clear track (98ab43e). It adds load to the clear nets, but keeps their edges off the bias nets, which otherwise drifted over a conversion at slow_cold.

| Wiring (Magic, "c") | 6e48169 | d4e3eea | 98ab43e |
|---|---|---|---|
| clearn | 236 fF | 135 fF | 162 fF |
| clearb | 236 fF | 145 fF | 171 fF |
| rclearn | 187 fF | 48 fF | 48 fF |
| rclearb | 250 fF | 52 fF | 52 fF |

## Open

The line's clear nets must span 20 units in two rows, so their wiring cannot come down to the gate load that the clear drivers were sized for. At d4e3eea what is left still cost 147 uA and 0.73 ns of launch delay at typical in the table above. The clear NOR and inverter in the array's schematic (4 um pfets in series, 2 um nfet) should be sized for about 170 fF of wiring on each net, or the clear should be released before line_in rises.
