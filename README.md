# Alnar

Alnar is a baseband ADC hard macro for the low-IF receiver of a duty-cycled SKY130 radio. It is a first-order time-based delta-sigma modulator aimed at 46 dB SNDR in 1 MHz at 50 MS/s from 1.8 V, at most 1 mW, with power-down to leakage and valid codes within 2 us of wake-up. A sample becomes a pulse width, and a single line of 16 non-inverting, current-starved delay units is both the quantiser (TDC) and the feedback DAC (DTC), so the unit mismatch is the only untrimmed source of nonlinearity and no calibration is used.

```
          vin  vref                                        clk
           |    |                                           |
           v    v                                           v
  +--->[ vtc: two ramps, ]--r,f-->[ phase_detector ]--r,f-->[ delay_array + tdc_sampler ]--r,f--+
  |    [ threshold detectors]     [ lead lag extra ]        [ DTC, relaunch, TDC, clamps]      |
  |                                    |                         | therm[16:1], done          |
  |                                    v                         v                            |
  |                              +----------------------------------------+                  |
  |                              |  alnar_ctrl (SystemVerilog, d_cosim)   |--> code[4:0]     |
  |                              |  pd_a, rst, acq, coarse[3:0], fine[7:0]|--> valid         |
  |                              +----------------------------------------+                  |
  |                                                   | coarse, fine                          |
  +--------------------r,f--[ excess_delay: 1.4 + 1.6 coarse ns + 52 ps x fine ]<--------------+
                        bias (beta multiplier, pd): ib_ramp, ib_line, ib_ed
```

The loop runs on its own edges. A pulse is a pair of rising edges r and f, and its width is carried round the loop: the VTC adds (vin - vref)/S, the DTC subtracts the last code, the TDC counts the remaining width in units, and the excess delay brings the pulse back to the phase detector at the next rising clock edge. The quantisation error is first-order shaped and the signal passes with unity gain. Full scale is 16 LSB = 0.222 x vdda above vref, ratiometric to the supply. vref is 0.15 V, at which every figure was measured.

## Results

Every figure below comes from one run unless its row says otherwise: `.ci/run` on a clean clone of commit fe9c817 (2026-12-22, 8 cores, 8 workers for signoff/alnar.toml and 3 beside them for signoff/delay_array.toml), whose `signoff run signoff/alnar.toml` simulated the committed circuits as schematics (junction areas and estimated wire loads). Every whole-circuit run of it finished within its limit. The drawn array is judged in its own configuration (below) and fails in the whole circuit at typical (see Drawn array). Every block bench takes its current from the bias cell. Unmet rows, and everything not built yet, stand in signoff/pending, which CI prints.

| Row or figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| wakeup, pd release to valid | at most 2 us | 1.78 us | 1.78 us | 1.78 us | wakeup (whole circuit, mid-scale DC) |
| wakeup_code, code at valid against settled | at most 1 LSB | 0.00 LSB | 0.00 LSB | 0.00 LSB | wakeup |
| conversion, settled code against nominal | at most 2 LSB | 0.75 LSB | 0.31 LSB | 1.81 LSB | wakeup |
| settled mean code, 8 LSB input | 8 | 7.25 | 8.31 | 6.19 | wakeup |
| f_wander, largest f arrival after valid | at most 0.5 ns | 0.70 ns | 1.80 ns | 0.49 ns | wakeup |
| active_power, vdda while converting | at most 1 mW | 1.40 mW, with the line's schematic; the drawn array draws more (see Drawn array) | 1.00 mW (limit set at typical) | 2.02 mW (limit set at typical) | wakeup |
| dc_transfer, nine DC levels from 1 to 15 LSB | at most 1 LSB | group 1: 0.70 LSB; group 2: 0.85 LSB; group 3: 1.006 LSB | | | agreement, dc_group 1 to 3 |
| mean codes (1, 2.75, 4.5 / 5.5, 7.25, 9 / 11.5, 13.25, 15 LSB) | | 0.6, 2.2, 3.8 / 5.5, 7.2, 8.9 / 10.6, 12.3, 14.0 | | | agreement |
| pd_current, vdda in power-down, clock running | at most 2 uA | | | 1.12 uA, with the line's schematic; the drawn array draws more (see Drawn array) | powerdown (whole circuit) |
| bias_startup, every local bias net within 2% | at most 500 ns | 308 ns | 416 ns | 295 ns | bias_startup |
| inl, endpoint INL, 10 seeds a corner | at most 0.1 LSB | 0.033 to 0.093 LSB | 0.039 to 0.121 LSB (2 of 10 seeds unmet) | 0.028 to 0.071 LSB | array_inl (schematic) |
| full_scale_ratio, 16 x Delta x S / (0.222 x vdda) | 0.95 to 1.05 | 1.052 | 0.877 | 1.312 | vtc_line |
| vtc_line_kick, f crossing with 16 units of line activity against none | at most 1 ps | 0.00 ps | 0.00 ps | 0.00 ps | vtc_line |
| vtc_linearity, width against a line, 1 to 15 LSB | at most 3 ps | 1.05 ps | 1.22 ps | 1.14 ps | vtc_linearity |
| vtc_headroom, detector tail margin | at least 0 mV | 426 mV | 199 mV | 610 mV | vtc_linearity |
| VTC ramp slope S | 0.1 V/ns at typical | 0.102 V/ns | 0.057 V/ns | 0.172 V/ns | vtc_line |
| ed_headroom, period less the loop at full scale, shortest excess delay | at least 1 ns | 8.34 ns | 1.22 ns | 11.84 ns | loop_path |
| f path outside the excess delay at full scale | | 10.2 ns | 16.4 ns | 7.1 ns | loop_path |
| trial pulse's f late against a passed pulse's | | 0.49 ns | 0.72 ns | 0.38 ns | loop_path |
| ed_min, shortest excess delay | at most 7.0 ns | 1.41 ns | 2.30 ns | 1.06 ns | ed_range |
| ed_max, longest excess delay | at least 21 ns | 39.4 ns | 72.5 ns | 25.6 ns | ed_range |
| ed_fine_carry, smallest delay step at a carry of the fine code, both chains | at least 0 fine steps | 0.64 | 0.67 | 0.76 | ed_steps |
| ed_code_capture, largest delay error of a pass whose code changed 0.3 ns (fine) or 1 ns (coarse) before r, against the same change 6 ns before r | at most 0.5 fine steps | 0.11 | 0.22 | 0.36 | ed_capture |
| fine step, and the unit delay over it | five steps an LSB | 52.1 ps, 4.99 | 101.6 ps, 3.45 | 30.6 ps, 6.93 | ed_range |
| ed_match, f minus r over codes, widths and both chain assignments | at most 2 ps | 1.50 ps | 4.14 ps | 12.03 ps | ed_match |
| difference between the two chain assignments | | 1.70 ps | 0.72 ps | 9.21 ps | ed_match |
| ed_jitter, width jitter (estimate from .noise) | at most 0.035 LSB | 0.048 LSB | 0.025 LSB | 0.091 LSB | ed_noise |
| pd_window, wrong lead/lag outcomes | 0 | 0 | 2 | 0 | pd_window |
| pd_extra, wrong extra-edge outcomes | 0 | 0 | 0 | 0 | pd_window |
| sampler_bubble, wrong select or code with a forced bubble | 0 | 0 | 0 | 0 | sampler_bubble |
| dtc_clamps, wrong clamp outcomes | 0 | 0 | 0 | 0 | dtc_tdc |
| unit delay of the line | 250 ps at typical | 260 ps | 350 ps | 212 ps | dtc_tdc |

The design review's table (doc/design_review.rst) says which run covers each finding, and the crossed corners are in doc/crossed_corners.md.

### Drawn array

The DTC/TDC array is drawn by layout/delay_array.tcl from the PDK's device generators: two rows of units, the upper row turned and shifted by half a unit so that every link between units is the same half-unit run, a shorted dummy at each row end, the bias mirror, clamps and line clear drivers below the rows, and the replica's clear drivers beside the replica. The bias and clear nets run on tracks over the device rows, with supply shields between them, so that only signal and starver nets use the channel between the nfet and pfet rows. It covers 41,527 um2 (bounding box, signoff's delay_array.area_um2). signoff/delay_array.toml checks it with Magic's and the PDK's KLayout rules, Netgen's LVS and a capacitance extraction, and simulates the extracted array in array_inl and line_taps.

| Row or figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| DRC, LVS, extraction | clean | clean (Magic and KLayout DRC, Netgen LVS, extraction) | | | CI, signoff/delay_array.toml |
| inl_nominal, INL of the extracted array through the sampler's mux, no mismatch | at most 0.04 LSB | 0.019 LSB | 0.029 LSB | 0.019 LSB | CI, array_inl |
| tap_inl, INL of the extracted line's taps, 10 seeds a corner | at most 0.1 LSB | 0.010 to 0.021 LSB | 0.014 to 0.030 LSB | 0.007 to 0.021 LSB | CI, line_taps |
| tap8_detour fault (55 fF more on tap8) | must fail inl_nominal | caught | | | CI |
| unit delay, extracted, no mismatch | 260 ps on the schematic | 383 ps | 536 ps | 306 ps | CI, array_inl |
| line and sampler current, extracted | 488 uA on the schematic | 726 uA | 599 uA | 1001 uA | CI, array_inl |

Both INL rows are met on the extracted array with the flops' state forced code by code, and signoff holds them open because the bias cell and the sampler in their benches are not drawn yet. At fast_hot the drawn array fails as a TDC: after code 16 the next pass reads 16 at any width, because the clear reaches the taps after the sampler relaunches the line. array_inl forces the flops' state in rising order and never follows code 16 with a narrow pulse, so neither row shows this. The drawing is not good enough to replace the schematic in the whole circuit. With it in place of the line's schematic, the whole circuit fails to wake up at typical: after close the loop loses lock and the search restarts. Its unit is 47% slower than the schematic's, because the wiring adds 10.0 fF to each middle node and 15.4 fF to each tap against budgets of 5 and 8 fF (doc/failures/array-wiring-load.md), and it draws more current because the line's clear nets carry 162 and 171 fF of wiring while their drivers are sized for gate load, so the clear devices fight the starvers for about a nanosecond at every edge (doc/failures/array-clear-fight.md). The clear drivers in circuits/delay_array.spice must be sized for the wired nets. The replica units sit at the right end of the rows instead of being interleaved with the main line. The line's own INL is small (tap_inl): most of the INL of the locked inl row comes from the sampler's tap mux, which line_taps leaves out.

![delay_array layout](doc/delay_array_layout.png)

The picture is rendered from the built GDS by doc/delay_array_layout.py with KLayout's Python module.

### Power and leakage by block

| Block | Active current at typical, 50 MHz | Bench | Power-down current at fast_hot |
|---|---|---|---|
| bias, three branches | 15.4 uA | bias_startup | 0.016 uA |
| vtc | 125.8 uA | vtc_linearity | 0.133 uA |
| delay_array and tdc_sampler | 488 uA | dtc_tdc | 0.422 uA (line), 0.039 uA (sampler) |
| excess_delay | 88.2 uA | ed_range | 0.369 uA |
| phase_detector | 18.4 uA | pd_window | 0.235 uA |
| sum of the blocks | 736 uA | | 1.210 uA (bench leakage) |
| whole circuit | 779 uA (1.40 mW) | wakeup | 1.123 uA (bench powerdown) |

Active currents and the whole circuit's power-down current are from the CI run of fe9c817. The other power-down figures come from `signoff sim signoff/alnar.toml leakage --corner fast_hot` on fe9c817 outside CI, because bench leakage has no row. The sampler's timing gates and the excess delay's output drivers sit behind hvt sleep headers (160 um and 60 um, off in power-down), which took the sampler from 1.098 to 0.039 uA and the excess delay from 0.749 to 0.368 uA at a cost of 1.5 to 4.2 ps on the loop (doc/failures/pd-logic-leakage.md). The whole circuit draws 43 uA more than its blocks at typical, which is the clock buffer, the kit buffers and the pulses that the loop adds over a block bench's fixed widths.

The whole circuit wakes and converts at every corner: valid rises 1.78 us after pd falls at typical, slow_cold and fast_hot, the first search finds its code, and the settled codes are 7.25, 8.31 and 6.19 for an 8 LSB input. Three faults had kept the loop from holding lock after close at slow_cold and fast_hot. The excess delay's code latches had always-on keepers, which the kit buffers at the code pins could not overcome at slow_cold; the keepers are now cut while a latch is open. The logic's path from done to the fine pins, timed on the synthesised netlist with the kit's cells (tools/logic_delay.tcl), was 2.11, 4.88 and 1.24 ns, longer than r's way into the excess delay at slow_cold, while the decks gave every logic output ngspice's default of 1 ns. The fine code now leaves through one XOR of edge registers (0.81, 1.75 and 0.51 ns), the whole-circuit decks give d_cosim that delay at each corner, and each chain takes its fine bits at the end of its coarse ramp, with the fine ramp held at vdda until then. Bench ed_capture moves the code 0.3 ns (fine) and 1 ns (coarse) before r in both swap states, and no capture is wrong at any corner, nor at the five crossed corners (make crossed on f5a603e, outside CI; doc/failures/ed-code-capture.md). Last, search trials near the lag edge were lost when ngspice took a 0.48 ns step across a fine ramp's trip point and both chains' start latches flipped in it. The whole-circuit decks now hold the step to 250 ps (doc/failures/search-trial-lost.md), and the wake-up at typical with reltol 1e-3 gave the same search, its trial arrivals within 30 ps of those with 2e-3 (outside CI, on f5a603e).

The trial pulse of the search arrives late because its f waits for the sampler's go latch and leaves the phase detector through the clock gate (loop_path prints trial_late_ns), so the logic starts the closed loop 9 fine codes beyond the searched code (TRIAL_OFFSET). f_wander is met at fast_hot (0.49 ns) but not at typical and slow_cold (0.70 and 1.80 ns): the arrival swings from pass to pass as the code dithers, and the feed-forward's five fine steps an LSB are far from the 3.45 and 6.93 that the fine step gives at the extreme corners (fine_step in signoff/pending). In the DC sweep at typical valid holds at all nine levels; groups 1 and 2 read 0.70 and 0.85 LSB, and group 3 misses by 0.006 LSB (1.006 LSB), from a transfer gain of 0.956.

The excess delay swaps its chains on alternate passes, starts each chain on an edge with its own code latches and an r/f tag, and has 4 coarse and 8 fine bits. The swap toggle's master is reset with its slave, so the first pass after rst always starts on the same chain. The fine ramp's two sinks are switched in their tail, with their source node held at vdda while idle, so no node rests below the precharged ramp, and its loads are binary counts of one 1.15 um MIM square with plate switches sized with them: every carry of the fine code steps the delay forward, by at least 0.64, 0.67 and 0.76 fine steps at typical, slow_cold and fast_hot and 0.37 steps over the crossed corners (ed_fine_carry; doc/failures/ed-fine-carry.md). The block diagram's figures are ed_range's at typical: shortest delay 1.41 ns, coarse step 1.65 ns, fine step 52.1 ps. Its shortest delay is 2.30 ns at slow_cold, which gives the loop 1.22 ns of headroom at full scale there (ed_headroom met at every corner and at the five crossed corners). Its f-minus-r match is met at typical (1.50 ps) but not at slow_cold (4.14 ps) or fast_hot (12.03 ps), and its fine step does not follow the unit delay over corners: the unit delay over the fine step is 5.00, 3.45 and 6.93 (doc/failures/ed-match-fine-255.md, ed-fine-step-corners.md).

Full scale does not follow vdda. The line's unit delay is set by its input devices, and every sizing that made its nodes 80% MIM at 250 ps failed on the load of those devices (doc/failures/line-mim-fraction.md), while the ramp slope follows the bias cell's current.

## Commands

The main job, the whole circuit waking up from power-down and converting a mid-scale input at typical:

    make convert

The tests (measurement scripts, the control logic against a behavioural loop, and lint):

    make test

CI (`.ci/run`) runs both, builds the array's layout (`make layout`), then `signoff run` on each configuration in signoff/, alnar.toml on 8 workers and delay_array.toml beside it on 3. The run on a clean clone of commit fe9c817 took 53 minutes on 8 cores and ended with both configurations SIGNOFF OPEN. In delay_array.toml DRC, LVS and extraction took 16 to 18 s each and its planted fault 420 s; alnar.toml's rows took 3,145 s. The longest runs were the whole circuit's, 1,766 to 1,977 s of analysis each with the step held to 250 ps, all within their 60-minute limit; in the run of 3507cca such runs had taken over 3,000 s and three were stopped by the limit (doc/failures/whole-circuit-time-limit.md). The plan sets 75 minutes before the model and the flow are added; the blocks hold about 1,300 MOSFETs against the plan's 1,000, and the drawn array's benches add its extracted netlist.

Runs that CI does not make are make targets whose results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make crossed` | each block's shortest bench, ed_steps, ed_capture and loop_path at five crossed corners (benches/crossed.toml) | doc/crossed_corners.md |
| `make overrange`, `make lostedge`, `make pdmid` | the whole circuit through a disturbance, at typical, slow_cold and fast_hot | doc/disturbances.md (overrange and lostedge run at typical only; pdmid not run) |
| `make cpu` | the wake-up run's CPU accounting | doc/disturbances.md |
| `make line-benches` | regenerates benches/dtc_tdc.sp and benches/array_inl.sp from tools/line_benches.tcl | |
| `make ed-steps` | regenerates benches/ed_steps.sp from tools/ed_steps.tcl | |
| `make ed-capture` | regenerates benches/ed_capture.sp from tools/ed_capture.tcl | |
| `make logic-delay` | synthesises alnar_ctrl with Yosys and times it with OpenSTA at three Liberty corners (tools/logic_delay.tcl); the whole-circuit decks take d_cosim's delay from it | build/logic_delay.txt |
| `make layout` | draws delay_array in Magic into build/layout/ | |

## Tools

The project needs the `signoff` command, which judges every row of the specification: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, Verilator, Tcl 8.6 with tcllib, GNU make, Magic (the array's layout), Netgen and KLayout (run by `signoff` for LVS and DRC), KLayout's Python module (the layout picture only), and the sky130A PDK under PDK_ROOT. Yosys and OpenSTA time the logic for the whole-circuit decks (`make logic-delay`), and OpenROAD-flow-scripts is checked by CI for the flow work that follows.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; alnar.spice is the top that benches include |
| layout/ | delay_array.tcl, the Magic script that draws the DTC/TDC array from the PDK's device generators |
| rtl/ | alnar_ctrl.sv and its vector wrapper for d_cosim |
| benches/ | ngspice testbenches; disturbances/ holds the long runs, crossed.toml the crossed corners |
| tools/ | measurement scripts (INL, code records, f arrival), the tracking recurrence, the logic's timing, and the generators of the line benches, ed_steps and ed_capture |
| tests/ | tcltest cases for the measurements and the logic, planted faults in faults/ |
| signoff/ | the sign-off configurations (alnar.toml for the whole design, delay_array.toml for the drawn array), the locked limits and the pending list |
| doc/ | design review table, tracking analysis, disturbance and crossed-corner records, design failure notes, the layout picture and its script |
