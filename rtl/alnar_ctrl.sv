// Power-down, wake-up, lock and excess-delay control of the Alnar modulator.
`timescale 1ns/1ps

module alnar_ctrl #(
  parameter int BIAS_WAIT = 32,        // cycles from pd release to the first trial
  parameter int VALID_WAIT = 16,       // closed-loop cycles before valid
  parameter int KI = 1,                // integral step, fine codes
  parameter int KP = 2                 // proportional step, fine codes
) (
  input  logic        clk,
  input  logic        pd,
  input  logic        lead,
  input  logic        lag,
  input  logic        extra,
  input  logic        done,
  input  logic [16:1] therm,
  output logic        pd_a,
  output logic        rst,
  output logic        acq,
  output logic [3:0]  coarse,
  output logic [6:0]  fine,            // Gray code
  output logic [4:0]  code,
  output logic        valid
);

  // Every register runs on the falling clock edge. The loop holds its f edge near the rising
  // edge, so lead, lag, done and therm have settled half a period before they are sampled, and a
  // new excess-delay code is captured by the pass that starts after the next rising edge.

  typedef enum logic [2:0] {BIAS, LAUNCH, RETURN, JUDGE, CLOSE, TRACK} state_t;

  // POWER-DOWN RELEASE
  logic [1:0] release_sync;

  always_ff @(negedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign pd_a = ~release_sync[1];

  // THERMOMETER DECODE
  // Leading ones from therm[1]; a bubble ends the count, as in the sampler's tap select.
  function automatic logic [4:0] leading_ones(input logic [16:1] t);
    logic [4:0] count;
    logic run;
    count = '0;
    run = 1'b1;
    for (int j = 1; j <= 16; j++) begin
      run = run & t[j];
      count = count + {4'b0, run};
    end
    return count;
  endfunction

  // STATE
  state_t      state;
  logic [5:0]  cycles;
  logic [3:0]  step;                   // 10..7 coarse bits 3..0, 6..0 fine bits
  logic [3:0]  coarse_code;
  logic [6:0]  integral;
  logic signed [1:0] kick;
  logic        done_seen;
  logic        done_last;

  // A trial is late when its pulse has not come back through the sampler, or came back lagging.
  logic late;
  assign late = (done == done_seen) || lag;

  logic signed [1:0] decision;
  assign decision = lead ? 2'sd1 : (lag ? -2'sd1 : 2'sd0);

  function automatic logic [6:0] clamp_add(input logic [6:0] base, input logic signed [1:0] d,
                                           input int gain);
    int next;
    next = int'(base) + gain * int'(d);
    if (next < 0) next = 0;
    if (next > 127) next = 127;
    return 7'(next);
  endfunction

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      state <= BIAS;
      cycles <= '0;
      step <= 4'd10;
      coarse_code <= 4'b1000;
      integral <= 7'b1000000;
      kick <= '0;
      done_seen <= 1'b0;
      done_last <= 1'b0;
      rst <= 1'b1;
      acq <= 1'b0;
      code <= '0;
      valid <= 1'b0;
    end else begin
      done_last <= done;

      case (state)
        BIAS: begin
          if (!pd_a) cycles <= cycles + 6'd1;
          if (cycles == 6'(BIAS_WAIT - 1)) state <= LAUNCH;
        end

        // Each trial injects one pulse at the rising edge after LAUNCH, lets its return pass
        // from RETURN on, and judges it at JUDGE, half a period after the edge it must meet.
        LAUNCH: begin
          rst <= 1'b0;
          acq <= 1'b1;
          state <= RETURN;
        end

        RETURN: begin
          acq <= 1'b0;
          done_seen <= done;
          state <= JUDGE;
        end

        JUDGE: begin
          rst <= 1'b1;
          state <= LAUNCH;
          if (step >= 4'd7) begin
            if (late) coarse_code[2'(step - 4'd7)] <= 1'b0;
            if (step != 4'd7) coarse_code[2'(step - 4'd8)] <= 1'b1;
          end else begin
            if (late) integral[step[2:0]] <= 1'b0;
            if (step != 4'd0) integral[step[2:0] - 3'd1] <= 1'b1;
          end

          if (step != 4'd0) step <= step - 4'd1;
          else state <= CLOSE;
        end

        // The last injected pulse is left circulating. A search that ends at either end of the
        // fine range has found no code and starts again.
        CLOSE: begin
          step <= 4'd10;
          if (integral == 7'd0 || integral == 7'd127) begin
            coarse_code <= 4'b1000;
            integral <= 7'b1000000;
            state <= LAUNCH;
          end else if (acq) begin
            acq <= 1'b0;
            cycles <= '0;
            kick <= '0;
            state <= TRACK;
          end else begin
            rst <= 1'b0;
            acq <= 1'b1;
          end
        end

        TRACK: begin
          code <= leading_ones(therm);
          if (cycles != 6'(VALID_WAIT)) cycles <= cycles + 6'd1;
          valid <= (cycles == 6'(VALID_WAIT));
          integral <= clamp_add(integral, decision, KI);
          kick <= decision;

          // LOCK MONITOR
          if ((cycles != 0 && done == done_last) || extra ||
              integral == 7'd0 || integral == 7'd127) begin
            valid <= 1'b0;
            rst <= 1'b1;
            coarse_code <= 4'b1000;
            integral <= 7'b1000000;
            kick <= '0;
            state <= LAUNCH;
          end
        end

        default: state <= BIAS;
      endcase

      if (pd_a) begin
        state <= BIAS;
        cycles <= '0;
        rst <= 1'b1;
        acq <= 1'b0;
        valid <= 1'b0;
      end
    end

  // EXCESS-DELAY CODE
  logic [6:0] fine_binary;

  assign fine_binary = clamp_add(integral, kick, KP);
  assign fine = fine_binary ^ (fine_binary >> 1);
  assign coarse = coarse_code;

endmodule
