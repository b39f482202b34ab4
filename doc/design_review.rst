Design review
=============

The plan was reviewed once before any circuit was designed, by reviewers who saw only the
specification, its limits and the plan. A second set of cases came later from a reading of the plan
(C1 to C4). The first whole circuit was reviewed when it converted at typical (F1 to F10), and the
plan as revised from that review was read once more (G1 to G4). V1 was found later by a bench. The corners
work was reviewed when the loop had closed at typical only (H1 to H5), and the plan revised from
that review was read again (J1 to J4). Each row gives the failing case,
its fix, and the run that covers it. Status says what that run shows today; the figures are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Excess delay on the line's bias shrinks to 12.4 ns at fast_hot where 15.5 to 17.9 ns is needed,
       and its shortest code is too long at slow_cold.
     - serious
     - Coarse section (4 bits, 2 ns) and fine section (7 bits, 50 ps, Gray-coded).
     - Rows ed_min and ed_max (bench ed_range) at every corner: met, 1.06 to 2.30 ns and 26 to 72 ns
       on the bias cell's current (CI run of fe9c817). Row wakeup: the first search finds its code at
       every corner, valid at 1.78 us.
   * - R2
     - The f detector's lvt pair leaves its common-mode range at slow_cold for a 0.9 V span.
     - serious
     - vref 0.15 V, full scale 0.40 V at 1.8 V, n-well tied to the pair's source.
     - Rows vtc_linearity and vtc_headroom (bench vtc_linearity) at every corner: met, at most
       2.5 ps and at least 137 mV.
   * - R3
     - Full scale followed vdda and the MIM corner (0.48 V to 0.74 V).
     - serious
     - Unit load mostly MIM, full scale ratiometric to vdda, guaranteed range 1 to 15 LSB.
     - Row conversion at every corner: unmet, 1.38 LSB at typical and 2.44 LSB at fast_hot, from a
       unit delay of 279 ps at typical against the 250 ps that the ramp slope assumes (bench
       dtc_tdc); no code window at slow_cold.
   * - R4
     - An over-range input widens the pulse until the DTC and TDC phases collide; a negative width
       stalls the sequencer.
     - serious
     - Clamps in tdc_sampler: late f released from the line's end, early f releases r.
     - Row dtc_clamps (bench dtc_tdc) at every corner: no wrong outcome. Whole-loop overload run
       (make overrange) at typical only: code 16 with valid held over range, but valid drops on
       the return to mid-scale and the record ends before it returns (doc/disturbances.md).
   * - R5
     - A lost or extra pulse is never detected and valid stays high with frozen codes.
     - serious
     - done toggle, extra-edge flag, lock monitor, rst into every analog block, select switched only
       while its inputs are low.
     - Row pd_extra (bench pd_window): met at every corner. The lost-edge run (make lostedge) at
       typical delays f by about 1.5 ns instead of removing it; valid stays high and two codes are
       off, so a really missing edge is still untested (doc/disturbances.md).
   * - R6
     - Wake-up starts from the pulse in flight at power-down.
     - serious
     - pd_a and rst clear ramps, line, flip-flops and excess delay; lead and lag ignored until the
       first injected pulse returns.
     - pd asserted mid-conversion and released (make pdmid): not yet run.
   * - R7
     - A unit sigma of 1% misses the THD row on the worst of 10 seeds.
     - serious
     - Unit sigma/mean at most 0.5%, tap select paths included.
     - Row inl (bench array_inl, 10 seeds, every corner): met at typical and fast_hot (at most
       0.082 and 0.070 LSB), unmet at slow_cold (up to 0.117 LSB, 4 seeds of 10 above 0.1); the
       model's thd row is not built yet.
   * - R8
     - Excess-delay jitter at 35 uA costs 0.06 to 0.08 LSB at fast_hot.
     - serious
     - Excess delay at 150 uA, width noise from .noise per corner into the model.
     - Row ed_jitter (bench ed_noise, an estimate from .noise): unmet at fast_hot, 0.051 LSB.
   * - R9
     - Line activity kicks a shared bias net while the f ramp runs.
     - serious
     - One reference, three mirror branches with their own decoupled nets.
     - Row vtc_line_kick (bench vtc_line) at every corner: met, see F7.
   * - R10
     - The CI plan did not match the cost of a cycle.
     - serious
     - Under 1,000 MOSFETs, wake-up run ends shortly after valid, DC points in three runs of three,
       cost per cycle measured first.
     - CPU per cycle measured in whole-circuit runs (doc/disturbances.md); the circuit has 1,256
       MOSFETs with the kit buffers (1,144 in the six blocks), over the 1,000 planned; a whole CI run took 97 minutes on 8 cores.
   * - m1
     - Select and output code could decode a bubble differently.
     - minor
     - One rule: leading ones from therm1.
     - Row sampler_bubble at every corner: met; the same rule in rtl/alnar_ctrl.sv.
   * - m2
     - pd acted only through a synchroniser, so a stopped clock never powered down.
     - minor
     - pd asserts pd_a and the logic's reset asynchronously; release is synchronous.
     - Row pd_current (bench powerdown, clock running).
   * - m3
     - The code could be captured while it changes; latency against gains was not stated.
     - minor
     - Code driven on a toggle of done and latched by each excess-delay chain at its own entry
       edge, Gray fine bits, recurrence in doc/loop_tracking.md (tools/recurrence.tcl).
     - tests/rtl plant at three corner scalings; wakeup at every corner.
   * - m4
     - A binary fine section puts a 20 ps step at a carry.
     - minor
     - Both paths on one shared current, r/f difference at most 2 ps over the codes in use.
     - Row ed_match at every corner: met at typical (1.50 ps), unmet at slow_cold and fast_hot (4.14
       and 12.03 ps, CI run of fe9c817); the chains are swapped each cycle, see F6.
   * - V1
     - Fine carries stepped the excess delay back: the ramp's switch shared a 0 V node.
     - serious
     - Tail-switched sinks held at vdda; binary counts of one MIM square.
     - Row ed_fine_carry (ed_steps), every corner: met, 0.64 to 0.76 steps (CI run of fe9c817).
   * - m5
     - The circulating pulse is the whole DTC output, so the VTC output reaches 33 LSB.
     - minor
     - Stated in the plan; the sequencer is designed to it.
     - Bench dtc_tdc drives widths up to 33 LSB.
   * - m6
     - A 24-cycle bias wait was shorter than the bias start-up limit.
     - minor
     - 32 cycles, bias designed for 300 ns at slow_cold.
     - Row bias_startup at every corner: met, see F2.
   * - m7
     - Minimum-length gates on vdda leak 0.45 uA at fast_hot.
     - minor
     - Stacked or long devices, leakage per block.
     - Row pd_current at fast_hot.
   * - C1
     - A full-swing tone near 1 MHz needs 110 to 220 ps a cycle of excess-delay change; tracking
       gives 50 ps, so the loop slips and valid drops. No DC bench shows it.
     - serious
     - Proposed: feed-forward of the code into the fine setting (five fine steps an LSB).
     - Feed-forward built, see F5; the 1 MHz tone holds in the behavioural plant and waits for the
       model.
   * - C2
     - A search judged against the nearest clock edge can lock to two periods at slow_cold.
     - serious
     - One pulse per trial, judged against the first clock edge after its launch (done must toggle
       before the judging edge).
     - Fixed in rtl/alnar_ctrl.sv; plant case slow-double-edge in tests/rtl.test. On transistors
       the search locks and valid rises at every corner (bench wakeup).
   * - C3
     - From an unknown starting level, 7 fine bits cannot hold the input swing plus a coarse step.
     - serious
     - Proposed: 8 fine bits, or the feed-forward of C1 with the coarse chosen for u = 0.
     - 8 fine bits and the feed-forward built, see F5 and G1.
   * - C4
     - A running clock in power-down can toggle enough capacitance on vdda to pass 2 uA, and the
       bench need not run the clock.
     - serious
     - Clock gated by rst at the first gate of phase_detector; power-down measured with the clock
       running.
     - Row pd_current (bench powerdown, 50 MHz clock running) at fast_hot.
   * - F1
     - Full scale does not follow vdda: 16 x Delta x S / (0.222 x vdda) is 1.12, 1.29 and 1.04 at
       the three corners, because gate and junction capacitance outweigh the unit's MIM.
     - serious
     - MIM at least 80% of each unit node with equal C/I, 250 ps set by current.
     - Row full_scale_ratio (bench vtc_line, bias cell feeding ramp and line) at every corner:
       unmet, 1.05, 0.88 and 1.31 at typical, slow_cold and fast_hot. MIM stays at 39% and 11% of
       the unit's nodes after three redesigns failed (doc/failures/line-mim-fraction.md).
   * - F2
     - The line's bias nets still move during the search at slow_cold (vbp 0.2 V off at the end
       of the wait), and bias_startup cannot see it.
     - serious
     - Stronger line bias branches; bias_startup watches every local bias net after a supply ramp
       and after a release.
     - Row bias_startup at every corner: met, every local bias net within 2% in at most
       416 ns at slow_cold (line vbn), inside the 640 ns wait.
   * - F3
     - The line and sampler draw 431 uA against 100 uA, so active power is 1.22 mW.
     - serious
     - Smaller input and clear devices, MIM-dominated nodes, lighter clear drivers.
     - Row active_power (bench wakeup) at typical, line and sampler current from dtc_tdc: unmet,
       1.42 mW for the whole circuit and 488 uA for the line and sampler in the CI run of dc93c28.
   * - F4
     - Power-down current is 4.05 uA at fast_hot: floating bias nets self-bias their starvers and
       minimum-length logic on vdda leaks.
     - serious
     - Every local bias net clamped by pd_a, logic on vdda with high-Vt pfets and long nfets.
     - Row pd_current (bench powerdown) at fast_hot, per-block leakage from bench leakage: met,
       1.13 uA in the CI run of 3507cca, with hvt sleep headers on the sampler's timing gates and
       on the excess delay's output drivers (2.57 uA in the CI run of dc93c28, 4.05 uA in the
       first circuit, doc/failures/pd-logic-leakage.md).
   * - F5
     - A -6 dBFS tone above about 400 kHz outruns the fine tracking, and 7 fine bits cannot hold
       the input swing plus the search's spread.
     - serious
     - Feed-forward of the code into the fine setting, 8 fine bits, recurrence redone.
     - Built in rtl/alnar_ctrl.sv (feed-forward of five fine steps an LSB plus one repeat of the
       code's last change, 8 fine bits). The behavioural plant (make test) holds a -6 dBFS tone at
       1 MHz and 200 kHz with no slipped cycle at three corner scalings, peak arrival 1.1, 2.1 and
       0.4 ns at 1 MHz. Open: the unit delay over the fine step is 4.99, 3.45 and 6.93 on
       transistors (bench ed_range, CI run of fe9c817), listed as fine_step; not yet run with a tone on transistors
       or in the model (tracking_slew).
   * - F6
     - The excess delay's f-minus-r error spreads 11.5 ps over the codes with no mismatch, from
       coupling between its chains.
     - serious
     - r and f chains swapped on alternate passes, own code drivers per chain, ed_match swept over
       the width.
     - Row ed_match (bench ed_match: fine codes 0, 127, 128 and 255 at the corner's coarse code,
       widths 0 to 17 LSB, each on both chain assignments): 1.50, 4.14 and 12.03 ps at typical,
       slow_cold and fast_hot in the CI run of fe9c817, met at typical. The swap is built. The growth
       with the width at fine 255 was the fine ramp's recharge, removed by a wider precharge
       (doc/failures/ed-match-fine-255.md); fine 127 and 128 at slow_cold and fine 0 at fast_hot,
       both with a width of 6 LSB, set what is left.
   * - F7
     - Block benches fed an ideal 5 uA and the bias cell shared one cascode gate between its
       branches, so coupling through the bias cell was never simulated.
     - serious
     - Each branch's cascode gate decoupled on its own; block benches fed from the bias cell;
       the VTC-plus-line bench.
     - Row vtc_line_kick (bench vtc_line) at every corner: met at every corner, 0 ps with ideal
       supplies, so supply and ground impedance are not in it. The block benches take their current
       from the bias cell, which gives 3.35 to 7.30 uA over corners.
   * - F8
     - CI would not fit its time once the model, the extracted array and the flow are added.
     - serious
     - Whole-circuit rows first in the locked file, a shorter powerdown bench, fewer devices in the
       loop.
     - CI wall time in the README. KLU cut the whole-circuit runs by about 1.7 times, so all six
       finish inside their 60-minute limit (47 minutes at most in the CI run of dc93c28). The
       whole circuit still has more than the 1,000 MOSFETs planned (about 1,300 with the new
       excess delay).
   * - F9
     - At slow_cold the f path outside the excess delay leaves no room for the shortest excess
       delay at full scale.
     - serious
     - Shortest excess delay set from the measured f path, or a shorter f path.
     - Row ed_headroom (bench loop_path) at every corner: met, 8.34, 1.22 and 11.84 ns at typical,
       slow_cold and fast_hot in the CI run of fe9c817 (f path 10.2, 16.4 and 7.1 ns). ed_min is
       1.41, 2.30 and 1.06 ns and ed_max 39.4, 72.5 and 25.6 ns (bench ed_range).
   * - F10
     - After the loop closes the f arrival wanders by several ns for more than 60 cycles, because
       the searched code is about ten fine steps off the closed loop's.
     - serious
     - The trial pulse takes the closed loop's f path; the recurrence checked against the
       transistors.
     - Row f_wander (bench wakeup, largest f arrival after valid) at every corner: unmet. The
       trial's f is late because it waits for the sampler's go latch and leaves the phase detector
       through the clock gate (loop_path trial_late_ns 0.49, 0.72 and 0.38 ns), not because of the
       early-f path. The logic therefore starts the closed loop TRIAL_OFFSET = 9 fine codes beyond
       the searched code: f_wander at typical fell from 1.54 ns (CI run of dc93c28) to 0.81 ns
       (signoff sim on fb687d7, outside CI). With H1 to H4 the loop holds after close at every
       corner, and f_wander is 0.70, 1.80 and 0.49 ns, met at fast_hot only (CI run of fe9c817).
   * - G1
     - The feed-forward starts 5u fine steps off after every search unless the integral is loaded
       with the searched code plus the feed-forward of the first returned code.
     - serious
     - Feed-forward zero during acquisition; the integral loaded at close and at every restart.
     - Built: the feed-forward is zero during acquisition, the first toggle after close keeps
       the searched code and the second loads the integral with it plus the feed-forward of the
       first returned code. Plant wakes at 1, 8 and 15 LSB find the code on the first search at
       three corner scalings, and a restart after an over-range hold recovers (make test). On
       transistors the wake at 8 LSB holds at every corner (CI run of fe9c817).
   * - G2
     - Starver gates sized for matching cannot settle on a 5 uA branch within the bias wait.
     - serious
     - Line bias branches of 20 to 30 uA with ratioed diodes; bias_startup per net at slow_cold.
     - Row bias_startup at every corner: met, see F2.
   * - G3
     - The feed-forward acts two passes late, so over-range entry drops valid and a large step
       samples a half-written thermometer.
     - serious
     - Inputs sampled and code driven on a strobe retimed from done; lock lost on two missing done
       toggles; step runs at slow_cold.
     - Built: tracking runs on two register banks, one on each edge of done, which sample therm,
       lead and lag and drive the code; the monitor restarts on a net shortfall of two passes.
       The code settles 1.17, 1.81 and 0.85 ns before r enters the excess delay (measured sampler
       edges, doc/loop_tracking.md), so fast_hot misses the 1 ns margin (code_margin_fast_hot).
       A 1 to 15 LSB step holds in the plant at typical and fast_hot but slips at slow_cold, where
       steps up to 11 LSB hold (step_slow_cold).
   * - G4
     - At slow_cold full scale the excess delay empties inside a pulse, so a capture or swap
       "while empty" can split a pulse.
     - serious
     - Chains start on an edge and latch their code and an r/f tag at entry; the swap toggles on
       the sampler's clear.
     - Built, and shown without the margin. Bench ed_range sends two 5.6 ns pulses (16 LSB at
       slow_cold) at the shortest code, the second on the swapped chains, with the sampler's clear.
       r leaves the excess delay 4.38 and 4.31 ns before f enters it at slow_cold, and the outputs
       are 5.574 and 5.579 ns wide for 5.600 ns in, with r_out first (typical 5.599 and 5.600 ns,
       fast_hot 5.590 and 5.606 ns). The delay at u = 16 less the widest pulse and the clear is therefore not needed
       for a correct capture. From loop_path at slow_cold that margin would be -3.5 ns (20 ns less
       fpath_ns 16.4 ns less r_high_ns 7.2 ns). The swap toggle's master had no reset, so the
       first pass after rst took either chain; it is now reset with the slave. The capture after a
       code change is H1 to H3.
   * - H1
     - The excess delay's code latch cannot write a rising bit at slow_cold against its always-on
       keeper.
     - serious
     - A keeper that is cut while the latch is open.
     - Row ed_code_capture (bench ed_capture), every corner: the circuit before the fix read 495
       steps at slow_cold; with H1 to H3 it reads 0.11, 0.22 and 0.36 steps at typical, slow_cold
       and fast_hot (CI run of fe9c817) and at most 0.42 steps at the crossed corners
       (doc/failures/ed-code-capture.md).
   * - H2
     - The whole-circuit decks delay every logic output by ngspice's default 1 ns.
     - serious
     - The logic's delay at each corner set from the kit's cells, and the path from done to the
       excess delay's latches counted.
     - Built: tools/logic_delay.tcl times the synthesised logic with OpenSTA. Its path from done
       to the fine pins was 2.11, 4.88 and 1.24 ns, longer than r's entry at slow_cold, so the fine
       code now leaves through one XOR of edge registers (0.81, 1.75 and 0.51 ns), which the decks
       give d_cosim. The fine pins then settle 0.37 to 0.56 ns before r leaves the sampler at
       fast_hot (a copy of the wakeup deck with those nodes saved, outside CI); ed_capture moves
       the fine code 0.3 ns before r.
   * - H3
     - The fine bits could be latched later, at the end of the coarse ramp.
     - minor
     - Fine latches open until the coarse ramp ends.
     - Built, because the fine code's setup before r is 0.3 to 0.5 ns at the extreme corners. The
       fine ramp is now held at vdda until the coarse ramp ends, so that its load switches cannot
       move its charge while it floats; ed_headroom at slow_cold falls to 1.22 ns.
   * - H4
     - A search trial is lost on about 100 ps of numerical difference.
     - serious
     - Find the race in the trial's edges and give it 0.5 ns at every corner.
     - The race is in the simulator: a 0.48 ns step across a fine ramp's trip point flipped both
       excess-delay chains' start latches, so the whole-circuit decks hold the step to 250 ps
       (doc/failures/search-trial-lost.md). The wake-up at typical with reltol 1e-3 gave the same
       search as with 2e-3, its trial arrivals within 30 ps (outside CI, on f5a603e), and valid
       rises at 1.78 us at every corner (CI run of fe9c817).
   * - H5
     - The line's current is set by its clears and input devices, and its starvers are in triode.
     - serious
     - Bias boost during the wait only, the DTC edge stopped at its tap, node capacitance toward the
       matching floor.
     - Not built. active_power and full_scale_ratio stay in signoff/pending.
   * - J1
     - A 16-cycle wait leaves no room for a restart within 2 us.
     - serious
     - 2 + W + 2T(S + 2) + 19 at most 100 cycles, and each local bias net printed at the end of
       the wait.
     - Not built. The wait is 32 cycles and valid comes at 1.78 us with no restart.
   * - J2
     - The width jitter misses the sndr row at fast_hot.
     - serious
     - Lower jitter by stage design, budget both chains, width noise from ed_noise into the model.
     - Not built. Row ed_jitter stays unmet at typical and fast_hot; the model is not built.
   * - J3
     - At slow_cold and u = 16 the excess delay is shorter than the pulse it carries.
     - minor
     - Per-edge capture margins stated: the code settled before r's latch closes and held until
       f's latch closes.
     - ed_capture moves the code 0.3 ns (fine) and 1.0 ns (coarse) before r, in both swap states,
       with no wrong capture at any corner.
   * - J4
     - The full-scale window must budget gain and offset together.
     - serious
     - A working window of 0.94 to 1.13 with the r/f offset printed at every corner.
     - Not built. Row full_scale_ratio stays unmet.
