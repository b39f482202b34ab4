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
  |                              |  pd_a, rst, acq, coarse[3:0], fine[6:0]|--> valid         |
  |                              +----------------------------------------+                  |
  |                                                   | coarse, fine                          |
  +------------------------------r,f--[ excess_delay: 4 + 2c ns + 50 ps x fine ]<--------------+
                        bias (beta multiplier, pd): ib_ramp, ib_line, ib_ed
```

The loop runs on its own edges. A pulse is a pair of rising edges r and f, and its width is carried round the loop: the VTC adds (vin - vref)/S, the DTC subtracts the last code, the TDC counts the remaining width in units, and the excess delay brings the pulse back to the phase detector at the next rising clock edge. The quantisation error is first-order shaped and the signal passes with unity gain. Full scale is 16 LSB = 0.222 x vdda above vref, ratiometric to the supply.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit c6c22b4 (2026-12-20, 8 cores, 118 minutes), whose `signoff run signoff/alnar.toml` simulated the committed circuits as schematics (junction areas and estimated wire loads, nothing drawn or extracted yet). In that run the wake-up runs at typical and slow_cold and the agreement runs of groups 2 and 3 were stopped by their 100-minute limit before they printed a figure, so those cells say "stopped"; the whole-circuit runs now cost more than the first circuit's (see Commands). Every block bench takes its current from the bias cell, whose branches give 5.09, 3.35 and 7.30 uA at typical, slow_cold and fast_hot. Unmet rows, and everything not built yet, stand in signoff/pending, which CI prints.

| Row or figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| wakeup, pd release to valid | at most 2 us | stopped | stopped | 1.72 us | wakeup (whole circuit, mid-scale DC) |
| wakeup_code, code at valid against settled | at most 1 LSB | stopped | stopped | 0.00 LSB | wakeup |
| conversion, settled code against nominal | at most 2 LSB | stopped | stopped | 2.06 LSB | wakeup |
| settled mean code, 8 LSB input | 8 | stopped | stopped | 5.94 | wakeup |
| f_wander, largest f arrival after valid | at most 0.5 ns | stopped | stopped | 3.23 ns | wakeup |
| active_power, vdda while converting | at most 1 mW | stopped | | | wakeup |
| dc_transfer, nine DC levels from 1 to 15 LSB | at most 1 LSB | 0.60, stopped, stopped LSB by group | | | agreement, dc_group 1 to 3 |
| mean codes of the nine levels | 1, 2.75 ... 15 LSB | 0.5, 2.3, 3.9 (group 1); groups 2 and 3 stopped | | | agreement |
| pd_current, vdda in power-down, clock running | at most 2 uA | | | 2.16 uA | powerdown (whole circuit) |
| bias_startup, every local bias net within 2% | at most 500 ns | 315 ns | 416 ns | 296 ns | bias_startup |
| inl, endpoint INL, 10 seeds a corner | at most 0.1 LSB | 0.033 to 0.093 LSB | 0.039 to 0.122 LSB (2 of 10 seeds unmet) | 0.028 to 0.071 LSB | array_inl |
| full_scale_ratio, 16 x Delta x S / (0.222 x vdda) | 0.95 to 1.05 | 1.052 | 0.877 | 1.312 | vtc_line |
| vtc_line_kick, f crossing with 16 units of line activity against none | at most 1 ps | 0.00 ps | 0.00 ps | 0.00 ps | vtc_line |
| vtc_linearity, width against a line, 1 to 15 LSB | at most 3 ps | 1.05 ps | 1.22 ps | 1.14 ps | vtc_linearity |
| vtc_headroom, detector tail margin | at least 0 mV | 426 mV | 199 mV | 610 mV | vtc_linearity |
| VTC ramp slope S | 0.1 V/ns at typical | 0.102 V/ns | 0.057 V/ns | 0.172 V/ns | vtc_line |
| ed_headroom, period less the loop at full scale, shortest excess delay | at least 1 ns | 6.07 ns | -2.23 ns | 10.26 ns | loop_path |
| f path outside the excess delay at full scale | | 10.2 ns | 16.3 ns | 7.1 ns | loop_path |
| ed_min, shortest excess delay | at most 7.0 ns | 3.90 ns | 6.11 ns | 2.76 ns | ed_range |
| ed_max, longest excess delay | at least 21 ns | 40.7 ns | 74.1 ns | 26.5 ns | ed_range |
| ed_match, f-minus-r spread over codes | at most 2 ps | 10.8 ps | not measured: the last code's output falls after the record | 9.5 ps | ed_match |
| ed_jitter, width jitter (estimate from .noise) | at most 0.035 LSB | 0.025 LSB | 0.017 LSB | 0.043 LSB | ed_noise |
| pd_window, wrong lead/lag outcomes | 0 | 0 | 2 | 0 | pd_window |
| pd_extra, wrong extra-edge outcomes | 0 | 0 | 0 | 0 | pd_window |
| sampler_bubble, wrong select or code with a forced bubble | 0 | 0 | 0 | 0 | sampler_bubble |
| dtc_clamps, wrong clamp outcomes | 0 | 0 | 0 | 0 | dtc_tdc |
| unit delay of the line | 250 ps at typical | 260 ps | 350 ps | 212 ps | dtc_tdc |
| pair's fixed r/f offset | none planned | 101 ps | 293 ps | 44 ps | dtc_tdc |

Rows marked in signoff/pending are unmet; the table gives their best figures. The design review's table (doc/design_review.rst) says which run covers each finding, and the crossed corners are in doc/crossed_corners.md.

### Power and leakage by block

| Block | Active current at typical, 50 MHz | Bench | Power-down current at fast_hot |
|---|---|---|---|
| bias, three branches | 15.4 uA | bias_startup | 0.016 uA |
| vtc | 125.8 uA | vtc_linearity | 0.133 uA |
| delay_array and tdc_sampler | 488 uA | dtc_tdc | 0.422 uA (line), 1.098 uA (sampler) |
| excess_delay | 78.6 uA | ed_range (coarse 1, fine 64) | 0.196 uA |
| phase_detector | 18.4 uA | pd_window | 0.276 uA |
| sum of the blocks | 727 uA | | 2.14 uA (bench leakage) |
| whole circuit | stopped at typical | wakeup | 2.16 uA (bench powerdown) |

The blocks add up to 727 uA at typical, against the 520 uA that the plan budgets; the line and sampler alone draw 488 uA. The whole circuit's figure at typical was not measured in this run (its wake-up run was stopped). The power-down column comes from `signoff sim signoff/alnar.toml leakage --corner fast_hot` on the circuits of that commit, because bench leakage has no row and CI does not run it. In power-down the blocks add up to 2.14 uA at fast_hot in bench leakage, each on its own supply, against 2.16 uA for the whole circuit in bench powerdown, where the blocks share vdda and the logic sets their state.

The whole circuit converts at fast_hot: valid rises 1.72 us after pd falls, the first search finds its code, and the mean code is the same from valid on. It reads 5.94 for an 8 LSB input there, because 16 unit delays span 1.31 times the ramp's full scale (full_scale_ratio). At typical the first group of DC levels reads within 0.6 LSB of the nominal transfer. After valid the f edge arrives up to 3.2 ns off the clock edge at fast_hot, the wander that design review F10 found.

Every local bias net now settles within 416 ns at slow_cold, inside the 640 ns bias wait: the line's starver nets have their own 30 uA branches, and the VTC and the excess delay boost their nets until timers of their own end the boost (doc/failures/line-bias-settling.md, vtc-bias-startup.md, ed-bias-startup.md). The wait stays at 32 cycles, which leaves no room for a restart within 2 us. Power-down current fell from 4.05 to 2.16 uA. Most of what remains is in the sampler's launch, run and mux inverters, whose standard-Vt pfets set the pair's timing (doc/failures/pd-logic-leakage.md).

Full scale does not follow vdda. The line's unit delay is set by its input devices, and every sizing that made its nodes 80% MIM at 250 ps failed on the load of those devices (doc/failures/line-mim-fraction.md), while the ramp slope follows the bias cell's current. At slow_cold the loop at full scale, with the shortest excess delay, takes 2.2 ns longer than the clock period (doc/failures/ed-headroom-slow-cold.md).

## Commands

The main job, the whole circuit waking up from power-down and converting a mid-scale input at typical:

    make convert

The tests (measurement scripts, the control logic against a behavioural loop, and lint):

    make test

CI (`.ci/run`) runs both, then `signoff run` on each configuration in signoff/. The run on a clean clone of commit c6c22b4 took 118 minutes on 8 cores and ended SIGNOFF OPEN, 3 passed and 0 failed: the six whole-circuit runs ran into their 100-minute limit (the wake-up at fast_hot and agreement group 1 finished just before it), and the 30 array_inl seeds took 9 to 11 minutes each beside them, against 3 to 6 minutes before the line's benches took their current from the bias cell. The whole-circuit runs now use a relative tolerance of 2e-3 and a limit of 75 minutes, so that CI fits its 120 minutes; that setting was not yet run in a whole CI run. The next step is the one the design review set: devices leave the loop.

Runs that CI does not make are make targets whose results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make crossed` | each block's shortest bench at five crossed corners (benches/crossed.toml) | doc/crossed_corners.md |
| `make overrange`, `make lostedge`, `make pdmid` | the whole circuit through a disturbance, at typical, slow_cold and fast_hot | doc/disturbances.md (not run yet) |
| `make cpu` | the wake-up run's CPU accounting | doc/disturbances.md |
| `make line-benches` | regenerates benches/dtc_tdc.sp and benches/array_inl.sp from tools/line_benches.tcl | |

## Tools

The project needs the `signoff` command, which judges every row of the specification: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, Verilator, Tcl 8.6 with tcllib, GNU make, and the sky130A PDK under PDK_ROOT. Magic, Netgen, KLayout, Yosys and OpenROAD-flow-scripts are checked by CI for the layout and flow work that follows.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; alnar.spice is the top that benches include |
| rtl/ | alnar_ctrl.sv and its vector wrapper for d_cosim |
| benches/ | ngspice testbenches; disturbances/ holds the long runs, crossed.toml the crossed corners |
| tools/ | measurement scripts (INL, code records, f arrival) and the line benches' generator |
| tests/ | tcltest cases for the measurements and the logic, planted faults in faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, tracking analysis, disturbance records, design failure notes |
