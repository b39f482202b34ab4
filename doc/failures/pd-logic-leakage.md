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

Figures are from bench leakage at fast_hot. Of what remained, about 1.0 uA was in the sampler's launch, run, mux, relaunch, dtc, sample-pulse and edge-pulse gates, whose outputs are low in power-down and whose pfets time the sequencer against the line.

## Sleep headers

The second chain and its latch bank brought the excess delay to 0.749 uA and pd_current to 2.57 uA. A listing of the power-down operating point at fast_hot put the excess delay's current in standard pfets of 1 to 2 um, each off with the whole supply across it.

| Excess delay devices | Current |
|---|---|
| output pfets of r_out and f_out | 2 x 97 nA |
| output driver of each chain | 2 x 97 nA |
| inverters of the four ramps | 4 x 53 nA |
| b7 and b6_n inverters of each latch bank's decode (coarse 1000, fine 64) | 4 x 37 nA |
| swap toggle, latches and the rest | under 0.01 uA |

The remaining leakers time an edge, so their flavour stays and their supply is switched instead. Every gate moved to a switched supply has a low output in power-down, held by its own nfet, so no pull-down is needed, and the switched supply falls until the header's own leakage feeds it.

- Sampler: the edge-pulse nor, the run, launch and mux inverters, the dtc nor and the sample-pulse nor take vdda_r. The replica's run, launch and mux inverters and its first and last relaunch inverters take vdda_f. Each supply has a 160 um hvt header, about ten times the pfet width it feeds, and a 4 pF nfet decap that supplies the charge of each edge. The sampler has no pd_a, so both headers follow rst through two inverters. rst also rises for one clock period between search trials, and the next pulse comes half a period after its release.
- Excess delay: each chain's output driver and the r_out and f_out nands have their own 60 um hvt header with a 2 pF decap, gated by pd_a. r_out and f_out are kept apart so that an r edge does not dip the supply of an f edge a few LSB behind it.

| Block | Before (6e48169) | Sampler headers (c568a37) | Both (b439171) |
|---|---|---|---|
| bias | 0.016 uA | 0.016 uA | 0.016 uA |
| vtc | 0.133 uA | 0.133 uA | 0.133 uA |
| delay_array | 0.422 uA | 0.422 uA | 0.422 uA |
| tdc_sampler | 1.098 uA | 0.039 uA | 0.039 uA |
| phase_detector | 0.235 uA | 0.235 uA | 0.235 uA |
| excess_delay | 0.749 uA | 0.749 uA | 0.368 uA |
| total | 2.653 uA | 1.595 uA | 1.214 uA |
| pd_current (bench powerdown) | 2.565 uA | 1.505 uA | 1.125 uA |

Figures are from `signoff sim signoff/alnar.toml leakage --corner fast_hot -j 2` and `signoff sim signoff/alnar.toml powerdown --corner fast_hot -j 2` on each commit, outside CI.

The headers cost the timing paths little. The figures below are from `signoff sim signoff/alnar.toml BENCH --corner typical,slow_cold,fast_hot -j 2` on commits 6e48169 and b439171, outside CI (on b439171 dtc_tdc, sampler_bubble and loop_path ran with -j 1).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| dtc_tdc.delta_ps | 260.24 / 260.23 | 349.97 / 349.97 | 212.31 / 212.31 |
| dtc_tdc.offset_ps | 100.90 / 101.02 | 293.03 / 291.28 | 43.83 / 43.24 |
| dtc_tdc.clamp_errors | 0 / 0 | 0 / 0 | 0 / 0 |
| sampler_bubble.bubble_errors | 0 / 0 | 0 / 0 | 0 / 0 |
| loop_path.headroom_ns | 9.0143 / 9.0126 | 2.3039 / 2.2998 | 12.3318 / 12.3303 |
| loop_path.sampler_ns | 3.2527 / 3.2534 | 4.8026 / 4.8055 | 2.5115 / 2.5125 |
| loop_path.excess_ns | 0.7400 / 0.7408 | 1.2624 / 1.2644 | 0.5419 / 0.5422 |
| ed_match.rf_spread_ps | 37.12 / 37.16 | 32.73 / 32.46 | 6.71 / 6.81 |
| ed_range.min_ns | 0.7494 / 1.0981 | 1.2150 / 1.2165 | 0.5812 / 0.5818 |
| ed_range.max_ns | 37.342 / 37.605 | 63.970 / 63.971 | 25.398 / 25.399 |
| bias_startup.t_settle_ns | 324.8 / 314.2 | 411.2 / 417.3 | 301.0 / 309.3 |

Each cell reads before / after. The loop is 1.5 to 4.2 ps slower, against 15 ps between the two passes of one run at slow_cold. bias_startup moves by up to 10 ns both ways in blocks that were not touched (the VTC's vc at fast_hot moved by 8.3 ns), so this is the bench's 20 ns time step and not the headers.

The ed_range change at typical is not the headers either. The swap toggle's master latch has no reset, so the operating point leaves it in either state, and the first pass of each instance runs on one chain or the other. With the headers the operating point found the master high at typical, where it had been low. With the master set low by a .nodeset in a copy of the run deck, min_ns reads 0.7501 ns, max_ns 37.342 ns and fine_step_ps 47.937 against 47.938 before. At fast_hot the master sits at 0.93 V at the operating point in both runs. Set low in copies of both decks, min_ns reads 0.5758 and 0.5764 ns, max_ns 25.374 and 25.376 ns, and msb_step_lsb 2.108 and 2.083, before and after, while the .nodeset alone moved msb_step_lsb before the headers from 1.947 to 2.108. ed_match at slow_cold shows the same: in most cases the two chain assignments trade places between the two runs.

ed_noise reads the same before and after, 0.0468 LSB at typical and 0.0908 LSB at fast_hot (`signoff sim signoff/alnar.toml ed_noise --corner typical,fast_hot -j 2`). Its figure comes from the ramp stage subcircuit, which is unchanged, and the whole block sits in power-down beside it. At slow_cold (`signoff sim signoff/alnar.toml ed_noise --corner slow_cold -j 1`) the run on 6e48169 stepped gmin at every point of its DC sweep and was stopped after 30 minutes, as in CI, while the run on b439171 needed no gmin stepping and finished in 9 minutes at 0.0203 LSB.

What is left in the excess delay is the ramp inverters (0.21 uA), whose rising edge sets every delay, and the b7 and b6 inverters of the Gray decode (0.15 uA), whose outputs follow the code, so they were left on vdda.
