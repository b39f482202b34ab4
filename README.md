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

RESULTS_TABLE

Each figure names the run that made it. "Schematic" means the circuit netlists of circuits/ with junction areas and estimated wire loads; nothing is drawn or extracted yet. Rows that are not met, and everything not built yet, are listed in signoff/pending, which CI prints.

## Commands

The main job, the whole circuit waking up from power-down and converting a mid-scale input at typical:

    make convert

The tests (measurement scripts, the control logic against a behavioural loop, and lint):

    make test

CI (`.ci/run`) runs both, then `signoff run` on each configuration in signoff/. Long runs that CI does not make are make targets whose results are recorded in doc/disturbances.md: `make overrange`, `make lostedge`, `make pdmid` and `make cpu`.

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
