# The fine code stepped the excess delay back at its carries

The excess delay's fine section is a ramp r2, precharged to vdda and discharged by two degenerated sources once the coarse ramp has tripped, with eight switched MIM loads. The benches measured only fine 0, 127, 128 and 255, and the fine loads had been sized from the MSB step alone. Stepped through every carry, the fine code did not step the delay forward.

Bench ed_steps (written for this, row ed_fine_carry): the excess delay as alnar drives it (ib_ed from the bias cell, code pins from kit buf_1 cells, Gray fine code, r and f from the sampler's output NOR, clear from its inverter, 15 fF on each output), coarse 0, both sides of every carry of the fine code and 255, two passes a code so that r goes through each chain once, the step in fine steps of the same chain. On the circuit of 8a5ef50 (`signoff sim signoff/alnar.toml ed_steps`, outside CI, on the bench's first schedule):

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| mean fine step | 48.1 ps | 84.1 ps | 32.2 ps |
| fine 15 to 16 | -13.7 steps | -17.3 steps | -11.8 steps |
| fine 31 to 32 | -7.5 steps | -8.1 steps | -6.8 steps |
| fine 63 to 64 | -12.0 steps | -13.1 steps | -11.2 steps |
| fine 191 to 192 | -11.8 steps | -11.7 steps | -10.7 steps |

## Cause

Each ramp's switch sat above its source, and the node between them rested at 0 V with the junctions of the two w=3 sources on it. Closing the switch shared that charge with r2, which fell from 1.8 V to 0.33 V within 0.1 ns at fine 0 and passed the output inverter's trip point on the step alone below about fine 20. The enabled loads did not hold r2 through the step either: their plate switches (0.42 to 4 um for 5 to 440 fF) let the plates fall with r2 and push it back as they recovered, so the delay followed the switches' recovery, and b5 with one 1 um switch gave less delay than b4 to b0 with five.

## Attempts

Each was run with `signoff sim` of ed_steps at the corner, or with ngspice on a copy of that run's deck with the excess delay replaced, outside CI. The worst carry is in fine steps of its chain.

| Attempt | Worst carry, typical / slow_cold / fast_hot | Shortest delay, typical / slow_cold |
|---|---|---|
| 1. Sources whose drain is the ramp, switched in their tail, with the tail node held at vdda while idle, in both ramps; loads as before | -12.1 / -13.4 / -11.1 | 1.67 / 2.68 ns |
| 2. As 1, plate switches sized with their MIM; the coarse ramp as before | -11.6 / -13.2 / not run | 1.48 / 2.47 ns |
| 3. As 2, each fine load made of one MIM square (1.15 um) in binary counts, switches 0.125 um a square (0.42 um at least) | +0.60 / +0.65 / +0.75 | 1.31 / 2.19 ns |

Attempt 1 removed the step: fine 0 to 1 and 1 to 2 moved the delay by 1.4 and 1.0 steps at typical. From fine 3 to 4 on the carries were still negative, because the delay per fF of each load ran from 8.7 ps/fF (b3, a 0.42 um switch for 35 fF) to 15.1 ps/fF (b7). In attempt 2 every load gave 14.5 to 15.5 ps/fF, so the loads followed their capacitance, but their sizes, set while fine codes below 20 did nothing, were 1.3 to 1.9 times the binary share at bits 0 to 3. The same run with the coarse ramp also changed made the shortest delay 0.48 ns longer at typical and 0.71 ns at slow_cold, which ed_headroom at slow_cold (2.30 ns against 1 ns) could not spare with the fine ramp's own cost, so the coarse ramp keeps its start. Attempt 3 is kept. Squares of one size scale alike with the kit's dw and area corners, which scaled sizes cannot: the dw of the cap corner adds 13% to a 1.5 um load and 1.4% to a 15 um one.

## Kept, and what it costs

The kept circuit is attempt 3 with the wider precharge of the next section. In the CI run of 5e7937f:

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| ed_fine_carry, smallest carry | +0.61 steps | +0.67 steps | +0.69 steps |
| ed_min | 1.35 ns | 2.18 ns | 1.00 ns |
| ed_max | 39.0 ns | 70.4 ns | 25.4 ns |
| fine step | 52.0 ps | 101.6 ps | 30.6 ps |
| unit delay over the fine step | 5.00 | 3.45 | 6.93 |
| MSB step | +1.29 steps | +1.34 steps | +1.55 steps |
| ed_headroom | 8.41 ns | 1.33 ns | 11.90 ns |

The fine ramp now runs from vdda at every code, so the shortest delay grew by 0.60, 0.96 and 0.42 ns, and ed_headroom at slow_cold fell from 2.30 to 1.33 ns. A unit square of 1.15 um carries a larger share of dw than the old loads, so the fine step spreads more over corners: the unit delay over the fine step is 3.45 to 6.93 against 4.15 to 6.61 before (fine_step in signoff/pending). At the five crossed corners every carry steps forward too (0.36 steps at the least, doc/crossed_corners.md).

## Seen on the way: the code capture

On its first schedule ed_steps changed the code 2 ns before r. At slow_cold chain a, which takes r on the first pass of each code, then missed every Gray bit that rose: its carries read 0.00 steps at fine 0 to 1, 3 to 4 and 7 to 8, where one bit rises and none falls. Its nodes, saved in a copy of that deck, show why: g0 from the kit buf_1 stopped at 1.37 V while both chains' code latches were open, and latch a's q crept from 0.3 to 0.94 V over 2.5 ns against the latch's always-on keeper, so it closed on the old bit when r arrived. The bench now changes the code 6 ns before r, so that it measures the step and not the capture. The capture is mended and has its own bench (doc/failures/ed-code-capture.md).

## The fine ramp's recharge

With the fine ramp now running from vdda and its step about a tenth longer at slow_cold, ed_match (fine codes 0, 127, 128 and 255 at the corner's coarse code, widths 0 to 17 LSB) read 47.4, 229 and 8.9 ps at typical, slow_cold and fast_hot against 37.2, 32.5 and 7.2 ps before (`signoff sim` outside CI), all of it at fine 255 with a width above 0. Its passes leave a chain 4 ns plus the width to recharge r2 at fine 255 and typical, and the 2 um precharge pfet has a time constant of about 1 to 2.5 ns on 0.9 pF. A copy of that deck with 20 ns more between passes read 0.86 and 2.1 ps at typical and slow_cold on the same circuit, so the width dependence is the recharge: the chain that carried f in one pass had rested the width less when it carried r in the next. The precharge pfet is now 6 um in two fingers. On ngspice copies of the ed_match deck, 4 um gave 4.35 ps at slow_cold, 6 um in one finger 1.58 ps at typical, and 6 um in two fingers 4.2 ps at slow_cold, where fine 127 and 128 at a width of 6 LSB now set the spread.
