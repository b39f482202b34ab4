# Excess-delay tracking and edge plan

The loop period is set by the f edge: excess delay, VTC, phase detector and the replica path of the DTC/TDC. The excess-delay code is held so that the f edge returns to the phase detector at the rising clock edge. This note gives the recurrence of that bang-bang loop, the edges on which the code changes and is captured, and the acquisition trial.

## Edge plan

All of alnar_ctrl runs on the falling clock edge.

| Event | When, at typical | Source |
|---|---|---|
| f reaches the phase detector | rising clock edge, within the lead/lag window | loop |
| lead, lag settle | about 0.2 ns after f | phase detector flip-flops |
| therm settles, done toggles | about 2.3 ns after f (replica path and sampler) | tdc_sampler |
| r enters the excess delay | rising edge -2.75 ns to +1.5 ns (W3 of 17 LSB to 0) | tdc_sampler r_out |
| excess-delay code captured | on that r edge | excess_delay latches |
| lead, lag, done, therm sampled; new code driven | falling clock edge | alnar_ctrl |

The code is therefore driven 8.5 ns or more after the capture of the pass under way and 7.25 ns or more before the capture of the next pass. At slow_cold the offsets around the rising edge grow by 1.67 (line and sampler), so the margins are 7.5 ns and 5.4 ns. At fast_hot they shrink. Both extreme corners keep more than the 1 ns that the plan requires. The figures are from the plan's timing numbers; the transistor runs that confirm them are listed in the README.

Because the r edge that captures the code always precedes the falling edge of the same period, r and f of one pulse see one code, and the Gray coding of the fine bits is not needed for safe capture. It is kept, so that a capture that ever lands on a change sees at most one bit in motion for integral steps.

## Recurrence

Let x[k] be the arrival time of f at the phase detector minus the k-th rising clock edge, n[k] the fine code driven at the falling edge after arrival k, s the fine step (50 ps at typical) and n* the code at which the loop period equals the clock period. The pass that starts just after arrival k captures n[k-1], since n[k] is driven only later. So

    x[k+1] = x[k] + s (n[k-1] - n*)
    b[k]   = +1 if x[k] < -100 ps (lead), -1 if x[k] > +100 ps (lag), else 0
    i[k]   = i[k-1] + KI b[k]
    n[k]   = i[k] + KP b[k]

The decision-to-effect latency is one cycle. The plant integrates, so the loop is of type 2 and needs the proportional kick for damping. We iterated the recurrence in Tcl for a DC input (n* = 70.3), starting 300 ps off:

| KI | KP | latency | peak abs(x) after settling |
|---|---|---|---|
| 1 | 2 | 1 cycle | 425 ps |
| 1 | 2 | 2 cycles | 17 to 23 ns (slips) |
| 1 | 2 | 3 cycles | over 90 ns (slips) |
| 1 | 4 | 2 cycles | about 1 ns |

With one cycle of latency, KI = 1 and KP = 2 hold the arrival within about 0.4 ns, which is far inside half a period. A second cycle of latency would need a larger proportional step. alnar_ctrl therefore uses KI = 1 and KP = 2, and the edge plan above keeps the latency at one cycle.

The kick is carried as a registered decision, so the driven code is the integral plus KP times the last decision, and a kick is undone on the next cycle without a separate subtraction.

## Slew

The integral moves the code by at most one step (50 ps) a cycle. The f path through the VTC changes with vin at 250 ps an LSB, so a tone of amplitude A LSB at frequency f needs 2 pi f A x 250 ps x 20 ns of change a cycle. A -6 dBFS tone (4 LSB) at 200 kHz needs 25 ps a cycle and is tracked. A full-swing tone near the top of the 1 MHz band needs about 220 ps a cycle, more than four times the integral rate, and would slip a cycle. This is an open case: the proposed cure is a feed-forward of the code into the fine setting, five fine steps an LSB, which holds across corners because both the unit delay and the fine step scale as C x vdda / I. It is listed in signoff/pending until the model contains the phase loop and a 1 MHz tone.

## Acquisition trial

Each trial injects one pulse and judges it against the first clock edge after the launch, so that a pulse returning after two periods cannot be mistaken for a lock.

| Falling edge | Action |
|---|---|
| LAUNCH | rst low, acq high; the trial code is already applied |
| (rising edge) | the clock is injected as a zero-width pulse |
| RETURN | acq low, so that the returning pulse passes the phase detector and the sampler; done is sampled as reference |
| (rising edge) | the edge the return must meet |
| JUDGE | late if done has not toggled again or lag is set; the trial bit is kept only when not late; rst high clears the pulse |

The search takes the coarse bits first with the fine code at 64, then the seven fine bits, in 11 trials of 3 cycles. With 2 cycles of power-down release, 32 of bias wait, 2 to close the loop and 17 to valid, valid rises 86 cycles (1.72 us) after pd falls. A search that ends with the fine code at either end restarts, and so does tracking that reaches either end. The behavioural plant in tests/rtl checks this at the plan's corner scalings from 1 to 15 LSB. On transistors (bench wakeup, mid-scale DC, CI run of commit 1a35ada) valid rose 1.72 us after pd fell at typical and fast_hot, as counted here, and 2.40 us at slow_cold, one search later.
