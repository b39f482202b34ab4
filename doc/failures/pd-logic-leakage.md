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

Three sampler gates had an input tied to vssa, so one of their pfets was always on. That input now takes rst: the top pfet of the r_out nor, the replica phase latch's nor (as in phase_reset) and the prefix nor of flop 1. Each pull-up is then a stack of two off pfets in power-down, and nothing changes while rst is low. The sampler went from 1.341 uA to 1.098 uA, and the pair's offset at slow_cold moved by 1.4 ps.

Each wider conversion failed a timing bench first:

- Every gate of the sampler hvt left 2 nA in the sampler, but at slow_cold dtc_clamps went from 1 to 3 errors, the pair's offset from +349 ps to -939 ps, and a forced bubble left therm9 at 0.74 V at the read-out, because the longer sample pulse delayed the keepers.
- hvt on the f taps of the phase detector moved its window by about 100 ps at typical (3 window errors).
- hvt on the excess delay's output drivers widened the f-minus-r spread of ed_match at slow_cold from 7.9 ps to 11.6 ps.
- In the sampler, hvt pfets 1.5 times wider on the launch, run, mux and relaunch inverters of the r path and the replica moved the pair's offset at slow_cold from +294 ps to +354 ps. hvt at 1.5 times the width on the dtc nor alone moved it to +317 ps, and adding the two mux inverters to +385 ps.
- hvt on the VTC's s3 inverter and start latch stretched the output pulse at slow_cold from about 3 ns to 6.2 ns, because s3 falls on the 2.5 uA sink and qb has to beat its keeper, so vtc_linearity lost its f edge.

| Block | Floating, standard Vt | Clamped, hvt where timing allows |
|---|---|---|
| vtc | 0.898 uA | 0.133 uA |
| phase_detector | 1.056 uA | 0.235 uA |
| excess_delay | 0.336 uA | 0.196 uA |
| tdc_sampler | 1.687 uA | 1.098 uA |

Figures are from bench leakage at fast_hot. Of what remains, 0.19 uA is in the excess delay's output drivers and about 1.0 uA in the sampler's launch, run, mux, relaunch, dtc, sample-pulse and edge-pulse gates, whose outputs are low in power-down and whose pfets time the sequencer against the line.
