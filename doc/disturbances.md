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

The wakeup bench simulates 2.94 us and each agreement run 2.7 us, so each costs roughly 40 to 60 minutes of CPU, and CI runs them in parallel.

## Disturbance runs

The make targets below run the whole circuit through a disturbance at typical. They were written with the benches in benches/disturbances/ but have not been run yet, because the loop did not yet hold lock through a whole wake-up at the time of writing.

| Target | Disturbance | Result |
|---|---|---|
| make overrange | mid-scale, 10% over range, mid-scale, 10% below vref, mid-scale | not run |
| make lostedge | one f edge shorted on its way from the VTC to the phase detector | not run |
| make pdmid | pd asserted mid-conversion for 200 ns and released | not run |
