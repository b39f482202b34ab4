// Vector ports of alnar_ctrl for ngspice's d_cosim.
`timescale 1ns/1ps

// d_cosim lists inputs from the left end of the vector and outputs from the right end.
/* verilator lint_off ASCRANGE */
module alnar_ctrl_cosim #(
  parameter int BIAS_WAIT = 32
) (
  input  logic [0:21] din,             // clk pd lead lag extra done therm1..therm16
  output logic [19:0] dout             // pd_a rst acq coarse0..3 fine0..6 code0..4 valid
);

  logic [16:1] therm;
  logic [3:0] coarse;
  logic [6:0] fine;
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

  assign dout = {valid, code, fine, coarse, acq, rst, pd_a};

endmodule
