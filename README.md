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

Block figures come from the project's benches run one corner at a time with `signoff sim signoff/alnar.toml BENCH --corner CORNER` on the committed circuits (schematic, with an ideal 5 uA standing in for the bias branch in block benches). The whole-circuit rows come from the CI run (`signoff run signoff/alnar.toml`), whose table is in build/signoff/alnar/spec/table.md.

| Row or figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| bias_startup, settling after pd release | at most 500 ns | 35.9 ns | 46.3 ns | 33.9 ns | bias_startup |
| vtc_linearity, width against a line, 1 to 15 LSB | at most 3 ps | 0.77 ps | 2.50 ps | 1.34 ps | vtc_linearity |
| vtc_headroom, detector tail margin | at least 0 mV | 429 mV | 137 mV | 710 mV | vtc_linearity |
| VTC ramp slope S | 0.1 V/ns at typical | 0.100 V/ns | 0.088 V/ns | 0.115 V/ns | vtc_linearity |
| VTC supply current, converting at 50 MHz | 135 uA budget | 125 uA | 121 uA | 132 uA | vtc_linearity |
| ed_min, shortest excess delay | at most 7.0 ns | 3.90 ns | 5.67 ns | 3.24 ns | ed_range |
| ed_max, longest excess delay | at least 21 ns | 40.7 ns | 52.4 ns | 37.4 ns | ed_range |
| excess-delay coarse step, fine step | 2 ns, 50 ps at typical | 2.03 ns, 50.0 ps | 2.58 ns, 64.3 ps | 1.89 ns, 45.8 ps | ed_range |
| ed_match, f-minus-r spread over codes | at most 2 ps | 9.8 ps (unmet) | 8.1 ps (unmet) | 19.0 ps (unmet) | ed_match |
| ed_jitter, width jitter (estimate from .noise) | at most 0.035 LSB | 0.025 LSB | 0.011 LSB | 0.051 LSB (unmet) | ed_noise |
| pd_window, wrong lead/lag outcomes | 0 | 0 | 4 (unmet) | 0 | pd_window |
| pd_extra, wrong extra-edge outcomes | 0 | 0 | 0 | 0 | pd_window |
| inl, endpoint INL, seeds 1 to 5 at typical | at most 0.1 LSB | 0.079 to 0.144 LSB (unmet) | not finished | not finished | array_inl, from a CI run stopped after 13 minutes |
| sampler_bubble, wrong select or code with a forced bubble | 0 | 0 | 0 | 0 | sampler_bubble |
| dtc_clamps, wrong clamp outcomes | 0 | 0 | 1 (unmet) | 0 | dtc_tdc |
| unit delay of the line | 250 ps at typical | 279 ps | 329 ps | 248 ps | dtc_tdc |
| pair's fixed r/f offset | none planned | 111 ps | 354 ps | 77 ps | dtc_tdc |
| line and sampler supply current at 50 MHz | 100 uA budget | 438 uA | 390 uA | 511 uA | dtc_tdc |
| pd_current, vdda current in power-down, clock running | at most 2 uA | | | 4.09 uA (unmet) | powerdown (whole circuit) |

The whole circuit does not convert yet. In the wake-up run at typical (`signoff sim signoff/alnar.toml wakeup --corner typical`, 2.94 us) the bias, the line and the acquisition trials work, but done does not toggle when a returned pulse passes the sampler, so the logic judges every trial late and valid never rises (doc/failures/done-toggle-on-return.md). The three agreement runs at typical show the same, with valid low through every DC level. The wake-up, conversion, active power and DC transfer rows are therefore unmet and pending, and no whole-circuit figure is claimed. Each cycle with a pulse in the loop costs about 32 s of CPU (doc/disturbances.md).

Each figure names the run that made it. "Schematic" means the circuit netlists of circuits/ with junction areas and estimated wire loads; nothing is drawn or extracted yet. Rows that are not met, and everything not built yet, are listed in signoff/pending, which CI prints.

## Commands

The main job, the whole circuit waking up from power-down and converting a mid-scale input at typical:

    make convert

The tests (measurement scripts, the control logic against a behavioural loop, and lint):

    make test

CI (`.ci/run`) runs both, then `signoff run` on each configuration in signoff/. A complete CI run has not been timed yet; from the measured cost of each bench we estimate 80 to 100 minutes on 8 cores, most of it in the six whole-circuit runs and the 30 array_inl seeds. Long runs that CI does not make are make targets whose results are recorded in doc/disturbances.md: `make overrange`, `make lostedge`, `make pdmid` and `make cpu`.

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
