# Excess-delay tracking and edge plan

The loop period is set by the f edge: excess delay, VTC, phase detector and the replica path of the DTC/TDC. alnar_ctrl holds the f arrival at the phase detector on the rising clock edge by stepping the excess delay. Acquisition chooses the coarse code and a starting fine code. Tracking then moves only the fine code, which is the sum of three terms:

    fine = integral + KP b - FF (d + SLOPE (d - d_before))

Here b is the last decision (+1 on lead, -1 on lag, 0 inside the window), d is the output code of the pulse before and d_before the one before that. The integral moves by KI on every decision. The feed-forward takes the input swing out of the fine range, because the f path through the VTC grows by Delta for every LSB of input. The plan put Delta at about five fine steps at every corner (5.6, 5.1 and 5.4); on transistors it is 5.0, 3.5 and 7.0 at typical, slow_cold and fast_hot (ed_range in the CI run of fe9c817; fine_step in signoff/pending). The integral carries only what the feed-forward misses: the ratio's residue, drift and the search's error. A fine integral at either end of its range starts a new coarse search.

| Parameter | Value | Meaning |
|---|---|---|
| KI | 1 | integral step, fine codes a decision |
| KP | 2 | proportional step, fine codes |
| FEED_FORWARD | 5 | fine codes an LSB of output code |
| SLOPE_GAIN | 1 | repeats of the code's last change |
| TRIAL_OFFSET | 9 | fine codes added to the searched code at close |
| BIAS_WAIT | 32 | cycles from pd release to the first trial |
| VALID_WAIT | 16 | closed-loop cycles before valid |

The fine code has 8 bits (fine[7:0]), Gray-coded on the wires. The feed-forward spans 80 codes over the 16 LSB range and the search leaves the integral anywhere in a coarse step (about 41 codes), which 7 bits could not hold.

## Edge plan

Power-down release, the search, the lock monitor and the output register (code, valid) run on the falling clock edge. Tracking runs on the toggles of done, so that its sampling and its new code keep their place in the loop's own pass when the loop moves against the clock, as it does for two passes after every input step. done toggles once a pass, at the start of the TDC phase, so tracking has two register banks, one clocked on each edge of done, each taking its state from the other. Nothing in the data path is muxed on done. The fine code leaves through one XOR per bit of a register on each edge of done and the searched code, so it settles a clock-to-output and an XOR after a toggle. Only the code passed to the clock domain is muxed on done, and it may show the older bank for a gate delay after a toggle.

At a toggle of done, therm still holds the code of the pulse before (it is written when the sample is taken, near the f edge leaving the sampler, and held through the next DTC phase). lead and lag are sampled at the same toggle. The new code is taken by the pass that leaves the sampler just after the toggle, each chain at its own entry edge (r_sampler, f_sampler). The code must therefore be settled before r_sampler and stay until f_sampler has entered.

We measured the sampler's edges against done in a copy of the loop_path deck (u = 16, passes one to three, circuits of this branch, excess delay of the previous revision).

| Edge | typical | slow_cold | fast_hot |
|---|---|---|---|
| r into the sampler to done, code 0 held | 2.03 ns | 3.03 ns | 1.59 ns |
| done to r_sampler (r enters the excess delay) | 1.37 ns (1.57 ns with code 16 held) | 2.14 ns (2.47 ns) | 1.02 ns (1.18 ns) |
| done to f_sampler, W3 of about 15 LSB | 5.16 ns | 8.12 ns | 3.50 ns |
| therm written, before f_sampler | 0.11 ns | 0.18 ns | 0.07 ns |
| f into the phase detector to f_sampler | 3.23 ns | 4.77 ns | 2.50 ns |
| f into the phase detector to lead or lag | 0.40 ns | 0.60 ns | 0.34 ns |

The sampler's gates scale by 1.56 and 0.74 against typical, less than the plan's 1.67 and 0.61 for units and stages.

The code reaches the inputs of the kit buffers at the excess delay's pins after the logic's own path from the toggle and the output bridge (60 ps). The logic's path is timed by tools/logic_delay.tcl on the synthesised netlist (0.81, 1.75 and 0.51 ns at typical, slow_cold and fast_hot), and the whole-circuit decks give d_cosim the same delay. Each chain latches the coarse code and its tag at its entry edge, and the fine code at the end of its coarse ramp, which moves the fine code's deadline later by the coarse ramp (7.6 ns at coarse 7, the searched coarse code at fast_hot, in the saved nodes below). The coarse code changes only during the search, at least 10 ns before a trial. The margins are then:

| Margin | typical | slow_cold | fast_hot |
|---|---|---|---|
| fine code at the pin buffers before r enters | 0.50 ns | 0.33 ns | 0.45 ns |
| code held after f enters, steady state | 14.8 ns | 11.9 ns | 16.5 ns |

The first row takes done to r_sampler from the table above (code 0 held). In a copy of the wakeup deck at fast_hot with these nodes saved (bac5357 before the step limit, outside CI) the fine pins settled 0.37 to 0.56 ns before r_sampler. ed_capture moves the fine code 0.3 ns before r and the coarse code 1.0 ns before r, in both swap states, and checks the delays against the same change made 6 ns before r (row ed_code_capture). The plan's 1 ns before r entering is therefore no longer the fine code's deadline; the plant (below) still measures against r's entry.

Because done and lag are both tied to the pulse, the decision seen at done(k) is that of arrival k when lag has settled by then, and that of arrival k-1 otherwise. done comes (2 - e - u) Delta + 1.1 ns after lag at typical, so the decision is one pass older above about 5 LSB. The recurrence below takes this into account. Near that input, lag can change as done samples it. Either value is a valid decision, so the synchroniser a clean crossing would need is not fitted.

## Close and restart

The feed-forward is zero during acquisition, because each trial pulse already carries the input through the VTC. The search ends by injecting one more pulse with the searched code and leaving it circulating. At the first toggle of done after close, therm still holds the injected pulse's empty code, and the integral and the driven code are loaded with the searched code plus TRIAL_OFFSET. At the second toggle therm holds the first returned code d1, and the integral is loaded with that sum plus FF d1, so the driven code stays the same. The injected pulse itself carries the searched code, and every pass after it is a passed pulse, which needs the longer code (see Acquisition trial). Every restart goes through the same search and close, so no code held from before is ever used.

## Lock monitor

The clock domain counts passes through a two-bit Gray count, one bit toggled on each edge of done. A pass that moves across a falling clock edge shows as no pass in one cycle and two in the next, so the count is netted over cycles. A net shortfall of two passes, an extra f edge (the phase detector's extra flag) or an integral at either end drops valid and restarts the search. A search whose fine code ends at 0 or 255 has found no code and starts again.

## Recurrence

Let x[k] be the f arrival at the phase detector against the k-th rising clock edge, s the fine step and N0 the code at which the period is exact at u = 0. The pass that leaves the sampler after arrival k carries the code driven at done(k), and its pulse takes u[k+1] through the VTC:

    x[k+1] = x[k] + s (fine[k] - N0) + Delta u[k+1]
    fine[k] = i[k] + KP b - FF (d[k-1] + SLOPE (d[k-1] - d[k-2]))
    i[k]    = i[k-1] + KI b
    d[k]    = floor(W3[k]),  W3[k] = W3[k-1] + u[k] - d[k-1]

with b taken from x[k] or x[k-1] as described above. d[k-1] reflects u[k-1], so the feed-forward acts two passes late. A step of dU then leaves 2 dU Delta uncompensated for two passes (7.8 ns for 1 to 15 LSB at typical, 11.9 ns at slow_cold). With SLOPE = 0 that error stays and the integral has to walk it back at one step a cycle. With SLOPE = 1 the third pass takes half of it back at once. The feed-forward quantises the input to whole codes, so it adds the delta-sigma error e (0 to 1 LSB, shaped by 1 - z^-1) times Delta to the arrival. The ratio's error (FF 5 against the planned 5.6, 5.1 and 5.4) leaves 0.6, 0.1 and 0.4 fine steps a pass for every LSB the input has moved since the search, which the integral carries; against the measured 5.0, 3.5 and 7.0 it leaves 0, 1.5 and 2.0.

We iterated this in Tcl (tools/recurrence.tcl, `tclsh tools/recurrence.tcl`, tests in tests/recurrence.test) for 600 passes from an arrival 0.3 ns off, with KI = 1 and KP = 2. The peak leaves out the first 20 passes. A slip is an arrival more than half a period off.

| Case | Feed-forward | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| DC 1 LSB | code and its last change | 0.12 ns | 0.13 ns | 0.11 ns |
| DC 8 LSB | code and its last change | 0.21 ns | 0.62 ns | 0.24 ns |
| DC 15 LSB | code and its last change | 0.45 ns | 0.66 ns | 0.16 ns |
| steps 1 to 15 to 1 | code and its last change | 8.92 ns | slips (pass 50) | 4.66 ns |
| steps 1 to 15 to 1 | code only | slips (pass 150) | slips (pass 50) | 6.31 ns |
| 8 to 17.6 LSB and back | code and its last change | 9.81 ns | 7.98 ns | 3.70 ns |
| 8 to 17.6 LSB and back | code only | 7.75 ns | slips (pass 202) | 4.92 ns |
| tone 4 LSB about 8, 1 MHz | code and its last change | 0.78 ns | 1.33 ns | 0.45 ns |
| tone 4 LSB about 8, 1 MHz | code only | slips (pass 106) | 1.96 ns | 6.80 ns |
| tone 4 LSB about 8, 200 kHz | code and its last change | 0.77 ns | 1.67 ns | 0.41 ns |
| tone 4 LSB about 8, 200 kHz | code only | 0.63 ns | 1.15 ns | 0.32 ns |

The DC rows are the same for both forms. With the code alone the 1 MHz tone slips at typical and reaches 6.8 ns at fast_hot, and over a sweep of starting offsets and ratios (5.0 to 5.6) it slipped in 8 of 24 starts at typical and 4 of 24 at slow_cold. With its last change added it held in all of them. That is why SLOPE_GAIN is 1. A 1 to 15 LSB step at slow_cold slips in either form, because the first two passes after the step already carry 11.9 ns, before any code of the new input is known. The over-range step at typical comes within 0.2 ns of a slip.

## Acquisition trial

Each trial injects one pulse and judges it against the first clock edge after the launch, so that a pulse returning after two periods cannot be mistaken for a lock.

| Falling edge | Action |
|---|---|
| LAUNCH | rst low, acq high; the trial code is already applied |
| (rising edge) | the clock is injected as a zero-width pulse |
| RETURN | acq low, so that the returning pulse passes the phase detector and the sampler; done is sampled as reference |
| (rising edge) | the edge the return must meet |
| JUDGE | rst high clears the pulse; the trial bit is kept only when the trial is not late |

A trial is late when done has not toggled again, when lag is set, or when the sampler has written no code (therm1 low) and lead is not set. The last rule is needed because done toggles up to (u - 2) Delta before the returning f edge, and lag follows that edge, so a pulse arriving within about 0.7 ns before the judging edge would otherwise pass as on time. Below 1 LSB it moves the searched code to the early side of the window, which tracking removes.

The trial's f path is longer than a passed pulse's. The injected f comes with its r and waits in the sampler for the go latch, four gates after r, and it leaves the phase detector through the clock gate and the inj nor. loop_path prints the difference as trial_late_ns (0.49 ns at typical). The search keeps the longest code whose return does not lag, so its return sits up to a fine step ahead of the lag edge, and the closed loop on the searched code runs short by trial_late_ns less that arrival, 8.3, 6.2 and 10.9 fine steps at typical, slow_cold and fast_hot (loop_path and ed_range in the CI run of fe9c817). Both parts are gate delays. TRIAL_OFFSET is one fixed number because they scaled roughly with the fine step over corners, which the fine step no longer does: trial_late_ns scales by 1.46 and 0.77 against typical, the fine step by 1.95 and 0.59. In the whole circuit it was right at fast_hot but 5 steps too long at slow_cold, and lock is still lost at both corners (failure note "Lock lost after close at slow_cold and fast_hot").

The search takes the coarse bits first with the fine code at 128, then the eight fine bits, in 12 trials of 3 cycles. With 2 cycles of power-down release, 32 of bias wait, 2 to close the loop and 17 to valid, valid rises 89 cycles (1.78 us) after pd falls, so a restart does not fit in 2 us.

## Behavioural plant

tests/rtl/plant_tb.sv runs alnar_ctrl against a loop whose blocks act on edge times: the DTC phase and done from the held code, r_sampler and f_sampler from the edge table above, each excess-delay chain taking the code at its own entry edge, and the VTC adding u Delta to the f path. It uses the f path measured by loop_path (6.2 ns at u = 0, typical) and assumes a shortest excess delay of 1 ns at typical, which the measured path needs at slow_cold. The corner scalings are 1.67 (stages, units, sampler gates), 1.71 (f path) and a Delta of 5.1 fine steps at slow_cold, and 0.61, 0.62 and 5.4 at fast_hot: the plan's ratios, not the 3.5 and 7.0 that the transistors give. An injected pulse's f leaves the sampler 0.52, 0.68 and 0.40 ns later than a passed one at typical, slow_cold and fast_hot, as many fine steps beyond the plant's lag edge as loop_path's trial_late_ns is beyond the phase detector's. `make test` runs it through tests/rtl.test:

| Case | typical | slow_cold | fast_hot |
|---|---|---|---|
| wakes at 1, 8 and 15 LSB, valid at | 1.78 us, first search | 1.78 us, first search | 1.78 us, first search |
| code settled before r enters, least | 1.37 ns | 2.29 ns | 0.84 ns (miss) |
| steps 1 to 15 to 1 LSB, 2 us each | held, peak 7.7 ns | 2 restarts, 33 slipped passes (miss) | held, peak 4.6 ns |
| pulse lost at 17.6 LSB, then back to 8 LSB | restart, then one more on the way back; held after | restart; held after | restart; held after |
| -6 dBFS at 1 MHz, 300 cycles | held, peak 1.1 ns | held, peak 2.1 ns | held, peak 0.4 ns |
| -6 dBFS at 200 kHz, 600 cycles | held, peak 0.9 ns | held, peak 1.2 ns | held, peak 0.4 ns |

The two misses run with `-constraints knownMiss` and are printed as known misses by every run of the test. The plant's figures exclude the logic's own path to the excess delay, so the transistor margins are about 0.2 ns smaller.
