// Power-down, wake-up, lock and excess-delay control of the Alnar modulator.
`timescale 1ns/1ps

module alnar_ctrl #(
  parameter int BIAS_WAIT = 32,        // cycles from pd release to the first trial
  parameter int VALID_WAIT = 16,       // closed-loop cycles before valid
  parameter int KI = 1,                // integral step, fine codes
  parameter int KP = 2,                // proportional step, fine codes
  parameter int FEED_FORWARD = 5,      // fine codes per LSB of output code
  parameter int SLOPE_GAIN = 1,        // feed-forward repeats of the last change of the code
  parameter int TRIAL_OFFSET = 9       // fine codes the closed loop needs beyond the searched one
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
  output logic [7:0]  fine,            // Gray code
  output logic [4:0]  code,
  output logic        valid
);

  // Power-down, the search and the outputs run on the falling clock edge. Tracking runs on the
  // toggles of done, so its sampling and its new code keep their place in the loop's own pass when
  // the loop moves against the clock. done toggles once a pass, so tracking has two register banks,
  // one on each edge of done, each taking its state from the other.

  typedef enum logic [2:0] {BIAS, LAUNCH, RETURN, JUDGE, CLOSE, TRACK} state_t;

  localparam int FINE_TOP = 255;
  localparam int FINE_MID = 128;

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

  function automatic logic [7:0] clamp_fine(input int value);
    if (value < 0) return 8'd0;
    if (value > FINE_TOP) return 8'(FINE_TOP);
    return 8'(value);
  endfunction

  function automatic logic [7:0] to_gray(input logic [7:0] b);
    return b ^ (b >> 1);
  endfunction

  // POWER-DOWN RELEASE
  logic [1:0] release_sync;

  always_ff @(negedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign pd_a = ~release_sync[1];

  // SEARCH AND LOCK STATE
  state_t      state;
  logic [5:0]  cycles;
  logic [3:0]  step;                   // 11..8 coarse bits 3..0, 7..0 fine bits
  logic [3:0]  coarse_code;
  logic [7:0]  search_fine;
  logic        done_seen;
  logic        track;                  // releases the tracking banks
  logic [1:0]  deficit;                // clock cycles without a pass, net

  // Tracking state as the clock domain sees it, two flops deep
  logic [1:0]  passes_sync [2];
  logic [1:0]  passes_last;
  logic [1:0]  ends_sync;

  logic        pass_gray_rise, pass_gray_fall;
  logic        at_end;
  logic [4:0]  loop_code;

  // A trial is late when its pulse has not come back through the sampler, or came back lagging.
  // done can toggle before the returning f edge, and lag follows that edge, so a pulse arriving
  // just before the judging edge would pass as on time. It is also judged late while it has
  // written no code and shows no lead. Below 1 LSB this moves the searched code a window early.
  logic late;
  assign late = (done == done_seen) || lag || (!lead && !therm[1]);

  // Passes since the last falling clock edge, from the two-bit Gray count of done toggles
  function automatic logic [1:0] gray_count(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};
  endfunction

  logic [1:0] new_passes;
  assign new_passes = gray_count(passes_sync[1]) - gray_count(passes_last);

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      passes_sync[0] <= '0;
      passes_sync[1] <= '0;
      ends_sync <= '0;
    end else begin
      passes_sync[0] <= {pass_gray_fall, pass_gray_rise};
      passes_sync[1] <= passes_sync[0];
      ends_sync <= {ends_sync[0], at_end};
    end

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      state <= BIAS;
      cycles <= '0;
      step <= 4'd11;
      coarse_code <= 4'b1000;
      search_fine <= 8'(FINE_MID);
      done_seen <= 1'b0;
      track <= 1'b0;
      deficit <= '0;
      passes_last <= '0;
      rst <= 1'b1;
      acq <= 1'b0;
      code <= '0;
      valid <= 1'b0;
    end else begin
      passes_last <= passes_sync[1];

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
          if (step >= 4'd8) begin
            if (late) coarse_code[2'(step - 4'd8)] <= 1'b0;
            if (step != 4'd8) coarse_code[2'(step - 4'd9)] <= 1'b1;
          end else begin
            if (late) search_fine[step[2:0]] <= 1'b0;
            if (step != 4'd0) search_fine[step[2:0] - 3'd1] <= 1'b1;
          end

          if (step != 4'd0) step <= step - 4'd1;
          else state <= CLOSE;
        end

        // One more pulse is injected with the searched code and left circulating. A search that
        // ends at either end of the fine range has found no code and starts again.
        CLOSE: begin
          step <= 4'd11;
          if (search_fine == 8'd0 || search_fine == 8'(FINE_TOP)) begin
            coarse_code <= 4'b1000;
            search_fine <= 8'(FINE_MID);
            state <= LAUNCH;
          end else if (acq) begin
            acq <= 1'b0;
            cycles <= '0;
            deficit <= '0;
            track <= 1'b1;
            state <= TRACK;
          end else begin
            rst <= 1'b0;
            acq <= 1'b1;
          end
        end

        TRACK: begin
          code <= loop_code;
          if (cycles != 6'(VALID_WAIT)) cycles <= cycles + 6'd1;
          valid <= (cycles == 6'(VALID_WAIT));

          // LOCK MONITOR
          // A pass that comes late across a falling edge shows as none and then two, so the
          // count is netted over cycles, and only a net shortfall of two restarts.
          if (cycles >= 6'd2) begin
            if (new_passes == 2'd0 && deficit != 2'd3) deficit <= deficit + 2'd1;
            if (new_passes >= 2'd2 && deficit != 2'd0) deficit <= deficit - 2'd1;
          end

          if ((cycles >= 6'd2 && new_passes == 2'd0 && deficit != 2'd0) || extra ||
              ends_sync[1]) begin
            valid <= 1'b0;
            rst <= 1'b1;
            track <= 1'b0;
            coarse_code <= 4'b1000;
            search_fine <= 8'(FINE_MID);
            state <= LAUNCH;
          end
        end

        default: state <= BIAS;
      endcase

      if (pd_a) begin
        state <= BIAS;
        cycles <= '0;
        track <= 1'b0;
        rst <= 1'b1;
        acq <= 1'b0;
        valid <= 1'b0;
      end
    end

  // TRACKING BANKS
  // Bank rise runs on the rising edge of done and bank fall on the falling edge, and each takes its
  // state from the other, never through a mux on done. At each toggle therm still holds the code
  // of the pulse before, and the new code is taken by the pass that leaves the sampler just after
  // this toggle. The first toggle after close still sees the injected pulse's empty thermometer,
  // so the integral is loaded at the second.
  typedef struct packed {
    logic [1:0] stage;                 // 0 idle, 1 first toggle seen, 2 integral loaded
    logic [7:0] integral;
    logic [7:0] fine;
    logic [4:0] code;
    logic       at_end;
  } bank_t;

  function automatic bank_t advance(input bank_t from, input logic [16:1] t, input logic early,
                                    input logic slow, input logic [7:0] searched);
    bank_t next;
    int decision, integral, feed_forward, start;

    // The code reaches the excess delay two passes after the input that made it, so its last
    // change is added again to cover the pass in between.
    next = from;
    next.code = leading_ones(t);
    feed_forward = FEED_FORWARD *
                   (int'(next.code) + SLOPE_GAIN * (int'(next.code) - int'(from.code)));
    decision = early ? 1 : (slow ? -1 : 0);

    // The injected trial pulse reaches the sampler with r and waits there for go, and leaves the
    // phase detector later after the clock edge than a passed f. The first pass that takes the
    // code after close is a passed pulse, so it already takes TRIAL_OFFSET codes more.
    start = int'(searched) + TRIAL_OFFSET;
    case (from.stage)
      2'd0: begin
        next.stage = 2'd1;
        next.integral = clamp_fine(start);
        next.fine = next.integral;
      end
      2'd1: begin
        next.stage = 2'd2;
        next.integral = clamp_fine(start + FEED_FORWARD * int'(next.code));
        next.fine = clamp_fine(start);
      end
      default: begin
        integral = int'(from.integral) + KI * decision;
        next.integral = clamp_fine(integral);
        next.fine = clamp_fine(integral + KP * decision - feed_forward);
        next.at_end = (integral <= 0) || (integral >= FINE_TOP);
      end
    endcase
    return next;
  endfunction

  bank_t rise_bank, fall_bank, rise_next, fall_next;
  logic  bank_reset;

  assign bank_reset = pd | ~track;
  assign rise_next = advance(fall_bank, therm, lead, lag, search_fine);
  assign fall_next = advance(rise_bank, therm, lead, lag, search_fine);

  // The fine code leaves through one XOR of a register on each edge of done and the searched code,
  // so that it settles a clock-to-output and an XOR after each toggle. A mux on done behind the
  // banks took 4.9 ns at the slow corner, which is later than r enters the excess delay.
  logic [7:0] search_gray, out_rise, out_fall;

  assign search_gray = to_gray(search_fine);

  always_ff @(posedge done or posedge bank_reset)
    if (bank_reset) begin
      rise_bank <= '0;
      out_rise <= '0;
    end else begin
      rise_bank <= rise_next;
      out_rise <= to_gray(rise_next.fine) ^ search_gray ^ out_fall;
    end

  always_ff @(negedge done or posedge bank_reset)
    if (bank_reset) begin
      fall_bank <= '0;
      out_fall <= '0;
    end else begin
      fall_bank <= fall_next;
      out_fall <= to_gray(fall_next.fine) ^ search_gray ^ out_rise;
    end

  // The mux follows done, so it may show the older bank for a gate delay after a toggle.
  assign loop_code = done ? rise_bank.code : fall_bank.code;
  assign at_end = rise_bank.at_end | fall_bank.at_end;

  // One Gray bit toggles on each edge of done, so the clock domain counts passes without a race.
  // rst clears them as well, because done may not move at all before the loop first runs.
  logic count_reset;
  assign count_reset = pd | rst;

  always_ff @(posedge done or posedge count_reset)
    if (count_reset) pass_gray_rise <= 1'b0;
    else             pass_gray_rise <= ~pass_gray_rise;

  always_ff @(negedge done or posedge count_reset)
    if (count_reset) pass_gray_fall <= 1'b0;
    else             pass_gray_fall <= ~pass_gray_fall;

  // EXCESS-DELAY CODE
  assign fine = search_gray ^ out_rise ^ out_fall;
  assign coarse = coarse_code;

endmodule
