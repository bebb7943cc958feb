// sar_cosim: the wrapper that ngspice's d_cosim loads through Icarus (ivlng).
// One input vector and one output vector, so that the port order is fixed:
//   din  = {clk, rst_n, cmp, force_en, force_code[4:0]}   (din[8] = clk ... din[0] = force_code[0])
//   dout = {code[4:0], done, strobe_en}                    (dout[6] = code[4] ... dout[0] = strobe_en)
`timescale 1ns / 1ps

module sar_cosim (
    input  logic [8:0] din,
    output logic [6:0] dout
);
  logic [4:0] code;
  logic       done, strobe_en;

  sar_fsm u_fsm (
      .clk       (din[8]),
      .rst_n     (din[7]),
      .cmp       (din[6]),
      .force_en  (din[5]),
      .force_code(din[4:0]),
      .code      (code),
      .done      (done),
      .strobe_en (strobe_en)
  );

  assign dout = {code, done, strobe_en};
endmodule
