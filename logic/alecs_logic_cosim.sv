// =============================================================================
// alecs_logic_cosim.sv  one-vector wrapper of the logic for d_cosim
// =============================================================================
// d_cosim with Verilator reorders named ports, so the converter decks reach
// the logic through one input and one output vector:
//   in[17:0] = {clk, pd, reset, c1h, c1l, c2h, c2l, c3h, c3l, c4h, c4l,
//               c5h, c5l, c6h, c6l, f1, f2, f3}
//   out[8:0] = {code7, code6, code5, code4, code3, code2, code1, code0, valid}
`timescale 1ns / 1ps

module alecs_logic_cosim (
    input  logic [17:0] in,
    output logic [8:0]  out
);

    alecs_logic core (
        .clk   (in[17]),
        .pd    (in[16]),
        .reset (in[15]),
        .stage1(in[14:13]),
        .stage2(in[12:11]),
        .stage3(in[10:9]),
        .stage4(in[8:7]),
        .stage5(in[6:5]),
        .stage6(in[4:3]),
        .flash (in[2:0]),
        .code  (out[8:1]),
        .valid (out[0])
    );

endmodule
