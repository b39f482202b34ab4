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

The make targets below run the whole circuit through a disturbance at typical, slow_cold and fast_hot, three runs side by side. They were written with the benches in benches/disturbances/ but have not been run yet: each run costs about two hours of CPU, and the loop's tracking and excess-delay repairs that these runs are meant to check are not built yet.

| Target | Disturbance | Result |
|---|---|---|
| make overrange | mid-scale, 10% over range, mid-scale, 10% below vref, mid-scale | not run |
| make lostedge | one f edge shorted on its way from the VTC to the phase detector | not run |
| make pdmid | pd asserted mid-conversion for 200 ns and released | not run |
