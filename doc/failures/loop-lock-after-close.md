# Lock lost after close at slow_cold and fast_hot

With the feed-forward logic and the swapped excess-delay chains in the whole circuit, the wake-up bench at typical reached valid 1.78 us after release and held it, with the settled code at 7.31 for an 8 LSB input. At slow_cold and fast_hot valid rose at the same time and dropped again after about 0.2 and 0.6 us, and the bench's measurement then failed with "valid never rises to stay" (`signoff sim signoff/alnar.toml wakeup --corner slow_cold,fast_hot` on the first cut of the new excess delay, before its fine loads were resized).

The f arrival at the phase detector, read from the bench's edges record, shows why at fast_hot: it starts within 0.2 ns of the clock edge at close, drifts early by about 0.4 ns a cycle to -3.9 ns within 15 cycles, stays there for about 10 cycles while the integral catches up one fine step a cycle, and then swings between -1.9 and +2.6 ns before the monitor restarts. At slow_cold it reaches -9.9 ns before the restart.

Two causes were named. The searched code is not the closed loop's, because the injected trial pulse has zero width (design review F10). And the fine step was 21 ps at fast_hot on that cut, against the 42 ps that five steps an LSB assume, so the integral recovered the frequency error at half the planned rate.

## Where the trial's path differs

We drove the phase detector's inputs with pulses of known width, f on the clock edge, and compared them with a trial injected by the clock edge (a diagnostic deck: bias, phase detector, line, sampler and excess delay at its shortest code, the deck's kit buffers and wire loads as in loop_path, ngspice on the sign-off header of each corner, circuits of 6e48169, outside CI). Each pulse found the flops cleared (D = 0), as a trial does. Times are from f at the phase detector's input (or the clock edge, for the trial) to f leaving the sampler:

| Pulse | typical | slow_cold | fast_hot |
|---|---|---|---|
| passed, width 2 ns | 3.47 ns | 5.20 ns | 2.69 ns |
| passed, width 500 ps | 3.46 ns | 5.22 ns | 2.69 ns |
| passed, width 250 ps | 3.56 ns | 5.42 ns | 2.71 ns |
| passed, width 100 ps | 3.71 ns | 5.57 ns | 2.84 ns |
| passed, width 0 | 3.81 ns | 5.68 ns | 2.94 ns |
| injected trial, from the clock edge | 3.96 ns | not run | 3.07 ns |
| of which clock edge to f out of the phase detector | 0.373 ns | 0.629 ns | 0.294 ns |
| passed f, in to out of the phase detector | 0.220 ns | 0.394 ns | 0.172 ns |

The slow_cold passes came from a first run whose width-0 pass was the first one after power-up, and whose trial failed to inject. The phase detector's figures at slow_cold are from the run of the rejected output stage below, which does not touch them.

Two parts add up, and both are gate delays:

- The sampler sets its f latch (fseen) only while go is high, and go rises four gates after r. An f that comes with r, as the trial's does, waits for go, which costs 340, 480 and 250 ps. A passed f that trails r by 0.5 ns or more does not wait. The same deck with the sampler's nodes measured at typical shows this: for width 0, go rose 0.59 ns after r and fseen 0.84 ns after f, against 0.50 ns from f to fseen for a pulse 1 ns wide. From fseen on, both took the same time (2.21 ns to the replica's end, 0.09 ns on to take, 0.67 ns on to f_out), and take followed the replica's end in both, so the early-f gating on the relaunch is not involved.
- The injected pulse leaves the phase detector 150, 235 and 120 ps later after the clock edge than a passed f after its own arrival, because it goes through the clock gate and the inj nor before the output nands.

loop_path now injects a trial after its three passes and prints trial_late_ns, the trial's path less the third pass's (`signoff sim signoff/alnar.toml loop_path --corner typical,slow_cold,fast_hot -j 1` on fb687d7, outside CI):

| Corner | trial_late_ns | Fine step | In fine steps | Less the lag edge, plus half a step |
|---|---|---|---|---|
| typical | 0.492 | 47.9 ps | 10.3 | 9.0 |
| slow_cold | 0.720 | 84.3 ps | 8.5 | 7.4 |
| fast_hot | 0.379 | 32.1 ps | 11.8 | 10.4 |

The search keeps the longest code whose return does not lag, so its f returns between the lag edge (+87, +137 and +62 ps, from the sweep in the failure note "Phase-detector window too wide at slow_cold") and one fine step before it. The closed loop on the searched code then runs short by trial_late_ns less that arrival, which is the last column. In fine steps it is nearly the same at every corner, because gate delays and the fine step scale alike over corners (1.5 and 0.75 against 1.76 and 0.67), while the unit delay over the fine step spreads from 4.15 to 6.61.

## Attempt: f_out without waiting for r_out

We first took the early-f path for the cause and let f_out follow take alone, with r_out raised by either r's relaunch or take (two aoi21 gates in place of the two output nors), so that an early f could not leave before r. In the same deck the trial's path stayed long: width 0 against width 1 ns took 3.93 against 3.56 ns at typical and 5.84 against 5.32 ns at slow_cold, and the new gates slowed every pulse by 90 to 130 ps. This change is not kept, because f_out was never waiting for r_out in these passes.

## Attempt: the closed loop starts TRIAL_OFFSET codes beyond the search

Making the trial's f path the closed loop's in the circuit would mean a trial whose r leads its f by at least the go wait. The phase detector has nothing earlier than the clock edge to launch r from, so the f would have to leave later by the same amount, and the trial would again be late by a gate chain. We kept the zero-width trial and moved the search's target instead: alnar_ctrl loads the integral and the first driven code after close with the searched code plus TRIAL_OFFSET = 9 fine codes (commit fb687d7). The first pass after close is already a passed pulse, so it takes the corrected code. The behavioural plant delays the injected f by 0.52, 0.68 and 0.40 ns at typical, slow_cold and fast_hot, so that it is as many fine steps late beyond its lag edge as in the transistors (commit 300a66c). `make test` passes as before (91 cases, 89 pass, 2 known misses), and a wake at 8 LSB holds with a peak arrival of 0.34, 0.64 and 0.19 ns.

The residue is 0, +1.4 and -1.6 fine steps a cycle at typical, fast_hot and slow_cold (the loop runs short at fast_hot and long at slow_cold), which the integral should remove within two cycles.

Results of the whole circuit (`signoff sim signoff/alnar.toml wakeup --corner CORNER -j 1` on fb687d7, outside CI). At slow_cold and fast_hot the post script failed with "valid never rises to stay", so it printed no figure:

| Corner | t_valid_us | f_wander_ns | code_error_lsb | Valid held |
|---|---|---|---|---|
| slow_cold | none | none | none | never rose |
| fast_hot | none (valid rose 1.78 us after release) | none | none | 6 cycles |
| typical | 1.78 | 0.81 | 0.37 | yes, settled code 7.625 |

The arrivals, read from the edges records (f at the VTC's output against the clock at the phase detector), were:

| Pass after the close pulse's return | slow_cold, period less 20 ns | fast_hot, period less 20 ns |
|---|---|---|
| first (searched code plus 9) | +0.44 ns | -0.07 ns |
| second (same code) | +0.43 ns | +0.01 ns |
| third (first code with the feed-forward) | -2.63 ns, code 12 | -0.76 ns |
| later | +1.92 ns, then -5.67 ns and the pulse is lost | swings between -1.9 and +0.2 ns, then -1.29 ns with code 12, and the pulse is lost after valid had been high for 6 cycles |

At typical the first two passes ran -0.36 and -0.15 ns, and the loop held, with f_wander 0.81 ns against 1.54 ns in the CI run of dc93c28. At fast_hot the first two passed pulses, which carry the corrected code alone, arrive within 0.07 ns of the period, so TRIAL_OFFSET is right there. At slow_cold the same two run 0.44 ns long, or 5.2 fine steps, so the trial there is only about 3.8 steps late in the whole circuit, against the 7.4 that loop_path predicts. Taken in ns, the lateness found in the whole circuit is about 0.3 to 0.45 ns at all three corners (this run, and the drifts of the first cut and of design review F10), while loop_path gives 0.38 to 0.72 ns. The difference at slow_cold is not explained. One candidate is the edge of f from the VTC, which is slower than the kit buffer that drives the phase detector in loop_path and in the diagnostic deck.

Both corners then lose the pulse after codes far from the input (12, and 6 at fast_hot, for an input of 8 LSB). We repeated the slow_cold run to 1.95 us with the sampler's outputs, the excess delay's outputs, done and the fine code at the excess delay's inputs saved (a copy of the wakeup deck on fb687d7, outside CI; the arrivals matched the first run to 1 ps). The search ended on fine 64. At the first counted toggle of done the code at the excess delay's inputs moved to 73, 1.39 ns after done and 1.11 ns before r entered. f of that pass took 7.18 ns through the excess delay, as both edges did on code 73 in the next pass (7.14 and 7.16 ns), but r took 6.14 ns, as on code 64 in the pass before (6.08 ns). The pulse therefore left 1.04 ns wider, the sampler read code 12, and the feed-forward drove the code to 30 two passes later. So the chain that took r captured the old code although the new one had been at its inputs for 1.11 ns, and the capture margin that the edge plan counts from r's entry is not the one that holds. Where the chain's code is taken is not found yet. The same capture would also spoil later code changes by the size of the change, which may be where the codes of 6 to 9 at fast_hot come from.

Open. TRIAL_OFFSET does not restore lock at either corner. The next steps are:

- the excess delay's code capture timed against its steering and chain swap in a block deck, with a code change at the measured 1.1 ns before r
- the trial's lateness measured in the whole circuit at each corner, from the first passes after close, before it is trusted in fine steps
- the go wait itself taken out of the trial, for example a set of the f latch that a trial's f does not have to wait for, so that only the phase detector's part (0.12 to 0.24 ns) is left

## Outcome

Three faults lay under the lost lock, none of them in the tracking logic's arithmetic. The excess delay's code latches could not write a rising bit at slow_cold, and the logic's real path from done to the fine pins was longer than the time to r's entry (doc/failures/ed-code-capture.md). With those mended, the search at fast_hot still ended 25 fine steps short, because trials near the lag edge were lost to the simulator's step (doc/failures/search-trial-lost.md). With all three fixes the wake-up holds valid from 1.78 us at typical, slow_cold and fast_hot, with settled codes of 7.25, 8.31 and 6.19 for 8 LSB (`signoff sim signoff/alnar.toml wakeup` on f5a603e, outside CI; the README has the CI run). TRIAL_OFFSET was left at 9, and the f arrival still wanders by more than 0.5 ns at typical and slow_cold (f_wander in signoff/pending).
