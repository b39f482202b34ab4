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

Every figure below comes from one run: `.ci/run` on a clean clone of commit 1a35ada (2026-12-20, 8 cores, 97 minutes), whose `signoff run signoff/alnar.toml` simulated the committed circuits as schematics (junction areas and estimated wire loads, nothing drawn or extracted yet; block benches use an ideal 5 uA branch current). The exceptions are marked: the ed_range figures come from `signoff sim signoff/alnar.toml ed_range --corner CORNER` after that run, on the bench as committed now, and the slow_cold wake-up time, from tools/codes.tcl as committed now, rerun on that run's record (the run's own post script stopped on the short record without printing it). Unmet rows, and everything not built yet, stand in signoff/pending, which CI prints.

| Row or figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| wakeup, pd release to valid | at most 2 us | 1.72 us | 2.40 us (unmet) | 1.72 us | wakeup (whole circuit, mid-scale DC) |
| wakeup_code, code at valid against settled | at most 1 LSB | 0.06 LSB | no window (unmet) | 0.06 LSB | wakeup |
| conversion, settled code against nominal | at most 2 LSB | 1.38 LSB (code 6.63 for 8) | no window (unmet) | 2.44 LSB (unmet) | wakeup |
| active_power, vdda while converting | at most 1 mW | 1.22 mW (unmet) | | | wakeup |
| dc_transfer, nine DC levels from 1 to 15 LSB | at most 1 LSB | 1.00, 1.55, 2.09 LSB by group (unmet) | | | agreement, dc_group 1 to 3 |
| mean codes of the nine levels | 1, 2.75 ... 15 LSB | 0.4, 2.0, 3.5, 5.2, 6.7, 8.2, 9.7, 11.2, 12.9 | | | agreement |
| pd_current, vdda in power-down, clock running | at most 2 uA | | | 4.05 uA (unmet) | powerdown (whole circuit) |
| bias_startup, settling after pd release | at most 500 ns | 35.9 ns | 46.3 ns | 33.9 ns | bias_startup |
| inl, endpoint INL, 10 seeds a corner | at most 0.1 LSB | 0.053 to 0.082 LSB | 0.060 to 0.117 LSB (unmet) | 0.042 to 0.070 LSB | array_inl |
| vtc_linearity, width against a line, 1 to 15 LSB | at most 3 ps | 0.77 ps | 2.50 ps | 1.34 ps | vtc_linearity |
| vtc_headroom, detector tail margin | at least 0 mV | 429 mV | 137 mV | 710 mV | vtc_linearity |
| VTC ramp slope S | 0.1 V/ns at typical | 0.100 V/ns | 0.088 V/ns | 0.115 V/ns | vtc_linearity |
| VTC supply current at 50 MHz | 135 uA budget | 125 uA | 121 uA | 132 uA | vtc_linearity |
| ed_min, shortest excess delay | at most 7.0 ns | 3.90 ns | 5.67 ns | 3.24 ns | ed_range (after the CI run) |
| ed_max, longest excess delay | at least 21 ns | 40.7 ns | 52.4 ns | 37.4 ns | ed_range (after the CI run) |
| excess-delay coarse step, fine step | 2 ns, 50 ps at typical | 2.03 ns, 50.0 ps | 2.58 ns, 64.3 ps | 1.89 ns, 45.8 ps | ed_range (after the CI run) |
| ed_match, f-minus-r spread over codes | at most 2 ps | 11.5 ps (unmet) | 8.1 ps (unmet) | 15.2 ps (unmet) | ed_match |
| ed_jitter, width jitter (estimate from .noise) | at most 0.035 LSB | 0.025 LSB | 0.011 LSB | 0.051 LSB (unmet) | ed_noise |
| pd_window, wrong lead/lag outcomes | 0 | 0 | 4 (unmet) | 0 | pd_window |
| pd_extra, wrong extra-edge outcomes | 0 | 0 | 0 | 0 | pd_window |
| sampler_bubble, wrong select or code with a forced bubble | 0 | 0 | 0 | 0 | sampler_bubble |
| dtc_clamps, wrong clamp outcomes | 0 | 0 | 1 (unmet) | 0 | dtc_tdc |
| unit delay of the line | 250 ps at typical | 279 ps | 330 ps | 248 ps | dtc_tdc |
| pair's fixed r/f offset | none planned | 120 ps | 349 ps | 49 ps | dtc_tdc |
| line and sampler supply current at 50 MHz | 100 uA budget | 431 uA | 386 uA | 510 uA | dtc_tdc |

The whole circuit converts. From power-down it runs the bias wait, the coarse and fine search and 16 closed-loop cycles, and valid rises 1.72 us after pd falls at typical and fast_hot; the mean code over the 16 cycles after valid is within 0.06 LSB of the settled mean. At slow_cold valid rises 2.40 us after release, one whole search later, too late for the 2 us limit and for the bench's code windows. The codes are low by a gain error: the line's unit delay is 279 ps at typical where the ramp slope assumes 250 ps, so the codes follow a slope of 0.89 (doc/failures/dc-transfer-gain.md). In a diagnostic copy of the agreement deck at typical, the f edge swung about the clock edge by up to 2.4 ns for some 40 cycles after the loop closed, because the searched code starts the loop about nine fine steps off (doc/failures/loop-trial-offset.md); the codes and valid held through it. A cycle with a pulse in the loop costs about 20 s of CPU with few other runs and 35 to 40 s with eight side by side (doc/disturbances.md).

## Commands

The main job, the whole circuit waking up from power-down and converting a mid-scale input at typical:

    make convert

The tests (measurement scripts, the control logic against a behavioural loop, and lint):

    make test

CI (`.ci/run`) runs both, then `signoff run` on each configuration in signoff/. The run on a clean clone of commit 1a35ada took 97 minutes on 8 cores: the three agreement runs took about 70 minutes each, and the three wake-up runs, which signoff starts only after the 30 array_inl seeds, about 70 minutes more. A second clean-clone run, of commit ddc277a, took 76 minutes and ended SIGNOFF OPEN (every failing row on the pending list), 3 passed and 0 failed. Long runs that CI does not make are make targets whose results are recorded in doc/disturbances.md: `make overrange`, `make lostedge`, `make pdmid` and `make cpu`.

## Tools

The project needs the `signoff` command, which judges every row of the specification: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, Verilator, Tcl 8.6 with tcllib, GNU make, and the sky130A PDK under PDK_ROOT. Magic, Netgen, KLayout, Yosys and OpenROAD-flow-scripts are checked by CI for the layout and flow work that follows.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; alnar.spice is the top that benches include |
| rtl/ | alnar_ctrl.sv and its vector wrapper for d_cosim |
| benches/ | ngspice testbenches; disturbances/ holds the long runs |
| tools/ | measurement scripts (INL, code records) |
| tests/ | tcltest cases for the measurements and the logic, planted faults in faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, tracking analysis, disturbance records, design failure notes |
