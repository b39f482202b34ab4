# Whole-circuit cost and disturbance runs

## CPU time per clock cycle

We measured the cost of the whole circuit (1,193 MOSFETs with the kit buffers, 672 of them in the delay line and sampler) from ngspice's own accounting (`rusage all`) in diagnostic copies of the wakeup bench at typical, run with `signoff sim` on one thread each.

| Run | Simulated | Cycles | Transient analysis time | Per cycle |
|---|---|---|---|---|
| power-down and bias wait only, clock running | 0.5 us | 25 | 111 s (whole run) | 4.4 s |
| bias wait and 11 acquisition trials | 1.5 us | 75 | 785 s | 10.5 s |
| bias wait and 24 trials with pulses circulating | 2.4 us | 120 | 2,488 s | 20.7 s on average, about 32 s for a cycle with a pulse in the loop |
| the same after the sampler and line-bias fixes | 2.4 us | 120 | 2,613 s | 21.8 s on average |

A cycle with a pulse in the loop costs about 32 s, above the 20 s that the plan allows. The design review asks for devices to leave the loop before any record is shortened. The device count is 1,193 against the 1,000 planned, and the delay line and sampler hold 672 against about 450, so they are the first place to cut. No record has been shortened. The step count, not the device model, dominates: the accepted points were 25,875 in the 2.4 us run, with 9,803 rejected.

A flattening of the netlist that the CI run of commit 1a35ada simulated counts 1,256 MOSFETs with the kit buffers at the bridges, 1,144 in the six blocks and 666 of those in the delay line and sampler (the count of 1,193 above was taken another way, on the circuit before six devices left the sampler).

After the done-toggle fix the loop runs through the whole search. A diagnostic copy of the agreement deck at typical (DC level 6.25 LSB, bias wait shortened to 8 cycles, 1.2 us, 47 cycles with pulses) took 1,131 s: 118,856 Newton iterations at 9.5 ms each, of which 6.3 ms is loading the device models, and 28,944 time points, 8,353 of them rejected.

Simulator settings tried on a 0.5 us copy of the same deck, to cut the cost without touching the circuit:

| Setting | Transient analysis time | Result |
|---|---|---|
| defaults (trapezoidal, reltol 1e-3) | 291 s | reference |
| `.option method=gear` | 400 s | slower |
| `.option reltol=2e-3` | 236 s | 19% faster, looser accuracy; not adopted |
| `.option bypass=1` | 187 s | wrong: the phase detector's f stayed high for 40 ns and lead and lag rose together |

None is adopted. Block benches that capped the step at 5 ps (dtc_tdc, sampler_bubble) now cap it at 20 ps, as array_inl does: with the step left entirely to the simulator (100 ps cap), the line's full-scale delay moved by 46 ps out of 4.5 ns, too much for the INL, while at 20 ps dtc_tdc took 131 s at typical against 447 s at 5 ps, with the unit delay within 0.3 ps (278.8 against 278.5 ps).

The wakeup bench simulates 2.94 us and each agreement run 2.7 us. In the CI run on a clean clone of commit 1a35ada (8 cores, eight runs side by side), the transient analyses took 4,052 s, 3,333 s and 4,026 s for wakeup at typical, slow_cold and fast_hot, and 3,494 s, 4,174 s and 4,239 s for the agreement groups 1 to 3, about 35 to 40 s for each cycle with a pulse in the loop; array_inl seeds took 165 s with few other runs and 220 to 356 s with eight side by side, so most of the difference is the machine's load, not the circuit. The whole CI run took 97 minutes: signoff starts the wake-up runs only after the 30 array_inl seeds, about 30 minutes in, and they set the end.

## Disturbance runs

The make targets below run the whole circuit through a disturbance at typical, slow_cold and fast_hot, three runs side by side. Each run simulates 4 to 4.8 us and costs about an hour of CPU. Because the loop does not yet hold lock after close at slow_cold and fast_hot (doc/failures/loop-lock-after-close.md), only the typical runs of overrange and lostedge have been made so far, with `signoff sim benches/disturbances.toml overrange lostedge --corner typical -j 2` on the circuits and logic of 6e48169, with the decks of a4b4157, which take reltol 2e-3 as the wakeup deck does (outside CI). pdmid has not been run.

| Target | Disturbance | Result at typical |
|---|---|---|
| make overrange | mid-scale, 10% over range, mid-scale, 10% below vref, mid-scale | clamps and holds valid over range; valid drops on the return to mid-scale, and the record ends before it returns |
| make lostedge | one f edge shorted on its way from the VTC to the phase detector | valid stays high; one code of 12 and one of 9 for an 8 LSB input; the edge is delayed rather than lost |
| make pdmid | pd asserted mid-conversion for 200 ns and released | not run |

### Over range at typical

The loop wakes at mid-scale and holds valid from 2.08 us, with codes of 7 and 8 (mean 7.8 for 8 LSB). When the input steps to 17.6 LSB at 2.42 us, the code goes to 16 within two cycles and valid stays high for the whole 380 ns over range, as the clamps intend.

The return to mid-scale at 2.82 us is where it fails. valid drops 40 ns later, and the logic searches again, so the code output holds 7 through the under-range phase (3.22 to 3.62 us), which is therefore not converted at all. Conversions resume at 3.66 us with code 8, but the record ends at 4.0 us with valid still low, 1.12 us after the drop, against the 1.08 us (38 + 16 cycles) that one restart should take. Two things are open:

- The exit from over range drops lock. The feed-forward acts two passes late (design review G3), and a step from 17.6 to 8 LSB leaves about 2 x 9.6 LSB uncorrected, which the monitor counts as missing toggles. The plan accepts a restart after an over-range hold, but then the next disturbance can arrive during the search, as the under-range phase did here.
- The record is too short to show valid coming back. The next run needs a longer mid-scale phase after the over-range exit, and an under-range phase entered from a locked loop.

### Lost edge at typical

The loop holds valid from 2.08 us with codes of 7 and 8. The bench shorts f at the VTC's output for 3 ns around the clock edge at 2.505 us. valid never drops (the bench's t_valid_lost finds no falling edge), and the codes read 12 at 2.54 us and 9 at 2.58 us before the loop returns to 7 and 8.

The short ends while the VTC's f output is still high, so f reaches the phase detector about 1.5 ns late instead of not at all. The run therefore shows a late edge absorbed within three cycles, not a lost one, and the lock monitor's response to a missing done toggle is still untested on transistors. The short must last until the VTC is cleared for the next conversion to remove the edge.
