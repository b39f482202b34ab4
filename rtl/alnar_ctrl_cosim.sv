// Vector ports of alnar_ctrl for ngspice's d_cosim.
`timescale 1ns/1ps

// d_cosim maps the first node of each list to the leftmost bit.
/* verilator lint_off ASCRANGE */
module alnar_ctrl_cosim #(
  parameter int BIAS_WAIT = 32
) (
  input  wire [0:21] din,             // clk pd lead lag extra done therm1..therm16
  output wire [0:20] dout             // pd_a rst acq coarse0..3 fine0..7 code0..4 valid
);

  logic [16:1] therm;
  logic [3:0] coarse;
  logic [7:0] fine;
  logic [4:0] code;
  logic pd_a, rst, acq, valid;

  for (genvar j = 1; j <= 16; j++) begin : g_therm
    assign therm[j] = din[5 + j];
  end

  alnar_ctrl #(.BIAS_WAIT(BIAS_WAIT)) ctrl (
    .clk(din[0]), .pd(din[1]), .lead(din[2]), .lag(din[3]), .extra(din[4]), .done(din[5]),
    .therm(therm), .pd_a(pd_a), .rst(rst), .acq(acq), .coarse(coarse), .fine(fine),
    .code(code), .valid(valid)
  );

  assign dout = {pd_a, rst, acq, coarse[0], coarse[1], coarse[2], coarse[3],
                 fine[0], fine[1], fine[2], fine[3], fine[4], fine[5], fine[6], fine[7],
                 code[0], code[1], code[2], code[3], code[4], valid};

endmodule
