// Acquisition and tracking of alnar_ctrl against a behavioural loop with one circulating pulse.
`timescale 1ps/1ps

module plant_tb;
  real u = 8.0;                        // input, LSB
  real fixed_ns = 3.4;                 // f path outside the excess delay at u = 0
  real step_scale = 1.0;               // excess-delay stage scaling of the corner
  real path_scale = 1.0;
  logic clk = 0, pd = 1, lead = 0, lag = 0, extra = 0, done = 0;
  logic [16:1] therm = '0;
  logic pd_a, rst, acq, valid;
  logic [3:0] coarse;
  logic [6:0] fine;
  logic [4:0] code;

  alnar_ctrl dut (.*);

  always #10000 clk = ~clk;

  function automatic int gray_to_binary(input logic [6:0] g);
    logic [6:0] b;
    b[6] = g[6];
    for (int j = 5; j >= 0; j--) b[j] = b[j + 1] ^ g[j];
    return int'(b);
  endfunction

  // PLANT
  logic select_clock = 0;
  realtime next_return = -1;
  realtime last_edge = 0;
  int passes = 0;

  always @* if (!clk) select_clock = acq;

  task automatic launch(input realtime t);
    real ed_ns;
    ed_ns = step_scale * (4.0 + 2.0 * coarse + 0.05 * gray_to_binary(fine));
    next_return = t + (ed_ns + path_scale * fixed_ns + step_scale * 0.25 * u) * 1000.0;
    #2300 done = ~done;
    therm = '0;
    for (int j = 1; j <= 16; j++) therm[j] = (j <= int'(u));
  endtask

  always @(posedge clk) begin
    last_edge = $realtime;
    if (select_clock && !rst) fork launch($realtime); join_none
  end

  always @(posedge rst) next_return = -1;

  always begin
    #100;
    if (next_return > 0 && $realtime >= next_return) begin
      realtime err;
      err = next_return - last_edge;
      if (err > 10000) err = err - 20000;
      lead = err < -100;
      lag = err > 100;
      next_return = -1;
      passes++;
      if (!select_clock && !rst) fork launch($realtime); join_none
    end
  end

  initial begin
    realtime t_release;
    if (!$value$plusargs("u=%f", u)) u = 8.0;
    if (!$value$plusargs("step_scale=%f", step_scale)) step_scale = 1.0;
    if (!$value$plusargs("path_scale=%f", path_scale)) path_scale = 1.0;
    #200000 pd = 0;
    t_release = $realtime;
    wait (valid);
    $display("u=%0.2f scale=%0.2f/%0.2f valid at %0.3f us coarse=%0d fine=%0d code=%0d",
             u, step_scale, path_scale, ($realtime - t_release) / 1e6, coarse,
             gray_to_binary(fine), code);
    repeat (200) @(negedge clk) if (!valid) begin
      $display("FAIL: valid dropped at %0.3f us", $realtime / 1e6);
      $fatal(1);
    end
    $display("PASS: held lock 200 cycles, fine=%0d", gray_to_binary(fine));
    $finish;
  end

  initial begin
    #10000000 $display("FAIL: no valid within 10 us");
    $fatal(1);
  end
endmodule
