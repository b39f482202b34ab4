# Line unit could not reach 80% MIM at 250 ps

The line's unit has cap_mim_m3_1 at 39% of its middle node and 11% of its output node, and its middle node has about 1.3 times the C/I of its output node, so full scale did not follow vdda. We tried to redesign it for equal C/I with 80% MIM on both nodes at 250 ps, and did not get there.

## How the fraction is measured

A throw-away deck drives one node of a unit with a voltage ramp (0 to vdda in 250 ps, typical, starver nets at their operating voltages) and integrates the current of the ramp source. The next unit and a tap load (delay_array_load) hang on the output, so gate, junction and Miller charge of the next stage are counted. For the middle node the unit's input is held low, so the fall stage is off and the rise stage switches normally. For the output node the middle is held low and the rise starver's drain is held at vdda by a second source, whose charge is added, so the starver current does not count as capacitance. The run is repeated with the MIMs removed. The MIM fraction is one minus the ratio of the two charges, and it agrees with 2 fF/um² times the MIM area to within 1%.

## Results

| Unit | Middle node | Output node | Delta at typical | Note |
|---|---|---|---|---|
| First circuit | 44.8 fF, 39% | 49.9 fF, 11% | 280 ps | ideal 5 uA |
| MIM 7 and 6.2 um, inputs 3/0.3 | 124 fF, 82% | 101 fF, 80% | 610 ps | In 630 uA, Ip 850 uA |
| MIM 5.5 um, inputs 6/0.2, std-Vt rise input | 89 fF, 71% | 89 fF, 72% | 292 ps | In 1.24 mA, Ip 1.12 mA |
| MIM 4.5 um, inputs 6/0.2, std-Vt rise input | 69 fF, 63% | 68 fF, 63% | 222 ps | slow_cold 1.54 times typical |
| Equal C/I, MIM 3 um, 8/0.3 fall input | 55.5 fF, 36% | 57.1 fF, 35% | 248 ps | In 287 uA, Ip 293 uA |

At 80% the unit is limited by its input devices, not by its starvers: doubling the starver currents shortened it by 25%, and the delay then tracks device speed over corners rather than C x vdda / I. Two loads scale with the unit current. The rise stage's input pfet must pass Ip, and its gate is on the middle node; an lvt pfet needs L = 0.35 and carries about 50 uA/um, which costs about 0.4 fF of middle node per fF of output node at 250 ps. The fall stage's input nfet sets that stage's threshold, so it needs gate area for matching (below), and its gate is on the output node, with the tap's flop and mux. These loads grow with the MIM, so the fraction closes on itself, and 80% on both nodes was not reached at 250 ps with any sizing we tried.

A standard-Vt rise input (F3's proposal) cut the middle node's load by half, but the unit was 1.54 times slower at slow_cold than at typical with an ideal 5 uA, against 1.26 with the lvt input, so we kept the lvt input.

## What the line uses

The equal-C/I unit that we carried furthest (MIM 3 x 3 um on each node, 8/0.3 fall input, lvt 8/0.35 rise input, no starver on the rise stage's nfet side) had 36% and 35% MIM, 0.38% sigma and 248 ps at typical, but it drew 694 uA in dtc_tdc at typical (the first circuit drew 431 uA), its r/f offset grew from 120 ps to 1.15 ns with the replica made of the same units, and it had a clamp error at every corner. Two of its faults were fixed on the way: the fall stage's input nfet set most of its mismatch (0.48% with 4/0.3, 0.38% with 8/0.3, while four times the starver area changed nothing), and the first unit's clear devices left its larger nodes half cleared after the 0.6 ns mid-cycle clear (codes stuck at 16 and 1.15 mA at typical) until they grew to 3/0.15 and 1.5/0.15. Its spread over corners with an ideal 5 uA (238, 300 and 204 ps at typical, slow_cold and fast_hot) was no better than the first unit's (280, 331 and 249 ps).

The line therefore keeps the first circuit's unit and replica, with 25% more starver current, and the new bias and power-down clamps. That gives 260 ps at typical in dtc_tdc, fed from the bias cell; the unit is limited by its inputs, and the last 5% of current shortened it by only 1%. F1 (full scale against vdda) and the 80% MIM target stay open. A unit that meets them needs a way to set each stage's threshold without a large gate on the timing node, for example a threshold device that does not carry the unit current.
