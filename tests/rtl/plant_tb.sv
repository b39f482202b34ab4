// Acquisition and tracking of alnar_ctrl against a behavioural loop with edge-timed blocks.
`timescale 1ps/1ps

module plant_tb;
  // CORNER AND CASE
  real step_scale = 1.0;               // excess-delay stages, line units and sampler gates
  real path_scale = 1.0;               // f path outside the excess delay
  real ratio = 5.6;                    // Delta over a fine step
  real u_start = 8.0;                  // LSB
  real trial_late = 0.52;              // ns the injected f leaves the sampler later than a passed f
  string scenario = "wake";

  // Typical timing, ns. The sampler's figures are from a copy of the loop_path deck at full scale;
  // the shortest excess delay is the one that the measured f path needs at slow_cold.
  localparam real FIXED_PATH = 6.2;    // f path outside the excess delay at u = 0
  localparam real FINE_STEP = 0.05;
  localparam real COARSE_STEP = 2.0;
  localparam real SHORTEST = 1.0;
  localparam real DONE_GATES = 1.5;    // r from the phase detector to done, beyond the DTC units
  localparam real RELAUNCH = 1.37;     // done to r leaving the sampler
  localparam real DECISION = 0.4;      // f at the phase detector to lead and lag
  localparam real TRIAL_WIDTH = 0.2;   // width of the injected pulse at the sampler's output

  real delta;                          // ns

  logic clk = 0, pd, lead = 0, lag = 0, extra = 0, done = 0;
  logic [16:1] therm = '0;
  logic pd_a, rst, acq, valid;
  logic [3:0] coarse;
  logic [7:0] fine;
  logic [4:0] code;

  alnar_ctrl dut (.*);

  always #10000 clk = ~clk;

  function automatic int gray_to_binary(input logic [7:0] g);
    logic [7:0] b;
    b[7] = g[7];
    for (int j = 6; j >= 0; j--) b[j] = b[j + 1] ^ g[j];
    return int'(b);
  endfunction

  // INPUT
  real t_step1 = 0, t_step2 = 0, u_step1 = 0, u_step2 = 0;
  real tone_amplitude = 0, tone_hz = 0, tone_start = 0;

  function automatic real input_at(input realtime t);
    real value;
    value = u_start;
    if (t_step1 > 0 && t >= t_step1) value = u_step1;
    if (t_step2 > 0 && t >= t_step2) value = u_step2;
    if (tone_hz > 0 && t >= tone_start)
      value = value + tone_amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * (t - tone_start) * 1e-12);
    return value;
  endfunction

  // EXCESS DELAY, with capture margins of its code
  realtime last_change = 0, last_entry = 0;
  real setup_min = 1e9, hold_min = 1e9;
  logic watch_margins = 0;

  // A change that comes with rst clears the pulse it would spoil, so it is not counted.
  always @(fine or coarse) begin
    #1;
    if (watch_margins && !rst && $realtime - 1 - last_entry < hold_min * 1000.0) begin
      hold_min = ($realtime - 1 - last_entry) / 1000.0;
      if ($test$plusargs("debug")) $display("%0.2f hold %0.2f ns", $realtime / 1000.0, hold_min);
    end
    last_change = $realtime - 1;
  end

  function automatic real excess_ns(input realtime t);
    if (watch_margins && t - last_change < setup_min * 1000.0) setup_min = (t - last_change) / 1000.0;
    last_entry = t;
    return step_scale * (SHORTEST + COARSE_STEP * coarse + FINE_STEP * gray_to_binary(fine));
  endfunction

  // LOOP
  int generation = 0;
  int held = 0;                        // code in the sampler's flops, used by the next DTC phase
  logic select_clock = 0;
  logic armed = 0;
  realtime last_rise = 0;
  int arrivals = 0, edges = 0;
  real arrival_peak = 0;
  logic watch_arrivals = 0;

  always @* if (!clk) select_clock = acq;

  always @(posedge clk) begin
    last_rise = $realtime;
    if (watch_arrivals) edges++;
    if (select_clock && !rst) launch($realtime, $realtime, generation, 1'b1);
  end

  always @(negedge clk) armed = 0;

  always @(posedge rst) begin
    generation++;
    held = 0;
    therm = '0;
    done = 0;
    extra = 0;
    lead = 0;
    lag = 0;
  end

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // Pulses wait in a queue for their process, because Icarus evaluates the arguments of a forked
  // call only when it starts, after the caller's frame has gone.
  realtime queue_r[$], queue_f[$];
  int queue_mine[$];
  logic queue_injected[$];

  task automatic launch(input realtime r_phase, input realtime f_phase, input int mine,
                        input logic injected);
    queue_r.push_back(r_phase);
    queue_f.push_back(f_phase);
    queue_mine.push_back(mine);
    queue_injected.push_back(injected);
    fork take_pass(); join_none
  endtask

  task automatic take_pass();
    realtime r_phase, f_phase;
    int mine;
    logic injected;
    r_phase = queue_r.pop_front();
    f_phase = queue_f.pop_front();
    mine = queue_mine.pop_front();
    injected = queue_injected.pop_front();
    pass(r_phase, f_phase, mine, injected);
  endtask

  // One pass from the phase detector's outputs round to them again. In acquisition the phase
  // detector passes only the injected pulse.
  task automatic pass(input realtime r_phase, input realtime f_phase, input int mine,
                      input logic injected);
    realtime t_done, r_sampler, f_sampler, r_back, f_back;
    real width, w3, u, outside;
    int sample;

    wait_until(r_phase);
    if ($test$plusargs("debug")) $display("%0.2f start r=%0.2f mine=%0d gen=%0d sel=%b inj=%b", $realtime/1000.0, r_phase/1000.0, mine, generation, select_clock, injected);
    if (mine != generation || (select_clock && !injected)) return;
    queue_arrival.push_back(f_phase);
    queue_arrival_mine.push_back(mine);
    fork take_arrival(); join_none

    width = (f_phase - r_phase) / 1000.0 / delta;
    t_done = r_phase + ((2 + held) * delta + step_scale * DONE_GATES) * 1000.0;
    r_sampler = t_done + step_scale * RELAUNCH * 1000.0;
    w3 = width - held;
    if (w3 < 0) begin
      sample = 0;
      w3 = 0;
    end else if (w3 >= 16) begin
      sample = 16;
      if (w3 > 17) w3 = 17;
    end else sample = int'($floor(w3));
    f_sampler = r_sampler + w3 * delta * 1000.0;

    // The injected pulse leaves the phase detector later than a passed one, and its f waits for
    // the sampler's go latch.
    if (injected) begin
      f_sampler = f_sampler + trial_late * 1000.0;
      r_sampler = r_sampler + (trial_late - step_scale * TRIAL_WIDTH) * 1000.0;
    end

    wait_until(t_done);
    if (mine != generation) return;
    done = ~done;
    if ($test$plusargs("arrivals") && valid) $display("%0.2f done settled=%0.2f u=%0.2f held=%0d", t_done / 1000.0, (t_done - f_phase) / 1000.0 - step_scale * DECISION, width - (width - held), held);
    if ($test$plusargs("debug")) $display("%0.2f pass r=%0.2f f=%0.2f done=%b width=%0.2f inj=%b", $realtime/1000.0, r_phase/1000.0, f_phase/1000.0, done, width, injected);
    wait_until(r_sampler);
    if (mine != generation) return;
    r_back = r_sampler + excess_ns(r_sampler) * 1000.0;
    wait_until(f_sampler);
    if (mine != generation) return;
    f_back = f_sampler + excess_ns(f_sampler) * 1000.0;
    held = sample;
    for (int j = 1; j <= 16; j++) therm[j] = (j <= sample);

    // VTC and the fixed part of the path
    u = input_at(r_back);
    outside = path_scale * FIXED_PATH - 2 * delta - step_scale * (DONE_GATES + RELAUNCH);
    launch(r_back + outside * 1000.0, f_back + (outside + u * delta) * 1000.0, mine, 1'b0);
  endtask

  realtime queue_arrival[$];
  int queue_arrival_mine[$];

  task automatic take_arrival();
    realtime t;
    int mine;
    t = queue_arrival.pop_front();
    mine = queue_arrival_mine.pop_front();
    arrive(t, mine);
  endtask

  task automatic arrive(input realtime t, input int mine);
    real x;
    wait_until(t);
    if (mine != generation) return;
    x = (t - last_rise) / 1000.0;
    if (x > 10.0) x = x - 20.0;
    if (armed) extra = 1;
    armed = 1;
    if ($test$plusargs("arrivals") && valid) $display("%0.2f x=%0.3f u=%0.2f fine=%0d", t / 1000.0, x, input_at(t), gray_to_binary(fine));
    if (watch_arrivals) begin
      arrivals++;
      if ((x < 0 ? -x : x) > arrival_peak) arrival_peak = (x < 0 ? -x : x);
    end
    #(step_scale * DECISION * 1000.0);
    lead = x < -0.1;
    lag = x > 0.1;
  endtask

  // CHECKS
  realtime t_release;
  int restarts = 0;
  int slips = 0;
  logic valid_seen = 0;

  always @(negedge valid) if (valid_seen) restarts++;

  task automatic hold_check(input int cycles, input string label);
    int dropped;
    dropped = 0;
    arrivals = 0;
    edges = 0;
    arrival_peak = 0;
    watch_arrivals = 1;
    repeat (cycles) @(negedge clk) if (!valid) dropped++;
    watch_arrivals = 0;
    slips = slips + (arrivals > edges ? arrivals - edges : edges - arrivals);
    $display("%s: cycles=%0d dropped=%0d arrivals=%0d edges=%0d peak=%0.2f ns fine=%0d",
             label, cycles, dropped, arrivals, edges, arrival_peak, gray_to_binary(fine));
  endtask

  initial begin
    real hz;
    if (!$value$plusargs("u=%f", u_start)) u_start = 8.0;
    if (!$value$plusargs("step_scale=%f", step_scale)) step_scale = 1.0;
    if (!$value$plusargs("path_scale=%f", path_scale)) path_scale = 1.0;
    if (!$value$plusargs("ratio=%f", ratio)) ratio = 5.6;
    if (!$value$plusargs("trial_late=%f", trial_late)) trial_late = 0.52;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "wake";
    if (!$value$plusargs("tone_hz=%f", hz)) hz = 1e6;
    delta = ratio * FINE_STEP * step_scale;

    // pd rises at power-up, which sets every flop
    #1 pd = 1;

    #200000 pd = 0;
    t_release = $realtime;
    wait (valid);
    valid_seen = 1;
    watch_margins = 1;
    $display("valid at %0.3f us u=%0.2f coarse=%0d fine=%0d code=%0d", ($realtime - t_release) / 1e6,
             u_start, coarse, gray_to_binary(fine), code);

    if (scenario == "wake") hold_check(200, "hold");

    // 1 to 15 to 1 LSB, 2 us each
    else if (scenario == "steps") begin
        t_step1 = $realtime + 1e6;
        u_step1 = 15.0;
        t_step2 = t_step1 + 2e6;
        u_step2 = 1.0;
        hold_check(250, "steps");
      end

    // 10% over range from the starting level for 3 us. The pulse in flight is lost 1 us into the
    // overload, so the loop restarts while the clamp holds code 16.
    else if (scenario == "overrange") begin
      t_step1 = $realtime + 1e6;
      u_step1 = 17.6;
      t_step2 = t_step1 + 3e6;
      u_step2 = u_start;
      hold_check(50, "before");
      #1000000;
      generation++;
      #(t_step2 - $realtime);
      $display("overload: restarts=%0d valid=%b code=%0d", restarts, valid, code);
      watch_margins = 0;
      #2500000;
      if (!valid) $display("FAIL: no valid 2.5 us after the overload");
      else begin
        watch_margins = 1;
        hold_check(200, "after");
      end
    end

    // -6 dBFS about mid-scale
    else if (scenario == "tone") begin
        tone_amplitude = 4.0;
        tone_hz = hz;
        tone_start = $realtime;
        hold_check(hz > 5e5 ? 300 : 600, "tone");
      end

    else $display("FAIL: unknown scenario %s", scenario);

    $display("restarts=%0d slips=%0d setup=%0.2f ns hold=%0.2f ns", restarts, slips, setup_min, hold_min);
    $finish;
  end

  initial begin
    #40000000 $display("FAIL: timeout");
    $finish;
  end
endmodule
