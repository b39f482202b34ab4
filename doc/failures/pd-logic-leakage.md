# Standard-Vt logic leaks in power-down

Once the bias nets were clamped, most of the power-down current left in the VTC, the phase detector, the excess delay and the sampler flowed through short pfets that are off with the whole supply across them. A device-by-device listing of the power-down operating point at fast_hot (ff, 1.98 V, 85 C) gave these currents per um of width at 0.15 um length.

| Device | Off-state leakage |
|---|---|
| pfet_01v8 | 52 nA/um |
| pfet_01v8_hvt | 0.07 nA/um |
| nfet_01v8 | 0.05 nA/um |

Longer or stacked nfets would gain nothing here, so the pfets are the ones to change. The hvt pfet has about 73% of the drive of the standard one at typical and 64% at slow_cold, so it can only go where its rising edge times nothing, or where the pfet is on in power-down anyway.

Fix: a pfet that is off in power-down is hvt, with the same size, unless its rising edge sets a decision or races another path.

- VTC: the output's rst pfet and the start latch's rst pfet.
- Phase detector: the even clock taps, the rst inverter, the nand and nor gates, the select stack and the flip-flops' slave and output. The taps c1, c3 and c5 (window) and e2, e4, e6 and ck (the f edge into the flip-flops) keep the standard pfet, and so do the flip-flops' masters.
- Excess delay: the code latches and the Gray decode. The output drivers keep the standard pfet.
- Sampler: the sample-pulse hold (9 um instead of 6 um, since every sample pulse ends through it), the rst inverter and the done driver.

Each wider conversion failed a timing bench first:

- Every gate of the sampler hvt left 2 nA in the sampler, but at slow_cold dtc_clamps went from 1 to 3 errors, the pair's offset from +349 ps to -939 ps, and a forced bubble left therm9 at 0.74 V at the read-out, because the longer sample pulse delayed the keepers.
- hvt on the f taps of the phase detector moved its window by about 100 ps at typical (3 window errors).
- hvt on the excess delay's output drivers widened the f-minus-r spread of ed_match at slow_cold from 7.9 ps to 11.6 ps.
- hvt on the VTC's s3 inverter and start latch stretched the output pulse at slow_cold from about 3 ns to 6.2 ns, because s3 falls on the 2.5 uA sink and qb has to beat its keeper, so vtc_linearity lost its f edge.

| Block | Floating, standard Vt | Clamped, hvt where timing allows |
|---|---|---|
| vtc | 0.898 uA | 0.133 uA |
| phase_detector | 1.056 uA | 0.235 uA |
| excess_delay | 0.336 uA | 0.196 uA |
| tdc_sampler | 1.687 uA | 1.341 uA |

Figures are from bench leakage at fast_hot. Of what remains, 0.19 uA is in the excess delay's output drivers and about 1.2 uA in the sampler's launch, run, mux, relaunch and r_out gates, whose outputs are low in power-down and whose pfets time the sequencer against the line.
