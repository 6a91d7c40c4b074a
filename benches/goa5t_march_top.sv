// March bench top for d_cosim
`timescale 1ns / 1ps

module goa5t_march_top (
    input  logic       CLK,
    input  logic [7:0] Q,
    output logic       core_CE,
    output logic       core_WEN,
    output logic [4:0] core_A,
    output logic [7:0] core_D,
    output logic [2:0] CODE,
    output logic       MARK1,
    output logic       MARK2,
    output logic       FINISH
);

    // delay to the core after CLK rises
    localparam real HOLD_DELAY = 2.0;

    logic       rst_n, ce, wen, test_code_en, cal_done, cal_err;
    logic [4:0] a;
    logic [7:0] d;
    logic [2:0] test_code, code;
    logic       cal_ce, cal_wen;
    logic [4:0] cal_a;
    logic [7:0] cal_d;

    goa5t_march sequencer (
        .CLK(CLK), .Q(Q), .CAL_DONE(cal_done), .CAL_ERR(cal_err), .CODE(code),
        .CORE_CE(cal_ce), .CORE_WEN(cal_wen), .CORE_A(cal_a), .CORE_D(cal_d),
        .RST_N(rst_n), .CE(ce), .WEN(wen), .A(a), .D(d),
        .TEST_CODE_EN(test_code_en), .TEST_CODE(test_code),
        .MARK1(MARK1), .MARK2(MARK2), .FINISH(FINISH)
    );

    goa5t_cal calibration (
        .CLK(CLK), .RST_N(rst_n), .CE(ce), .WEN(wen), .A(a), .D(d),
        .TEST_CODE_EN(test_code_en), .TEST_CODE(test_code), .Q(Q),
        .core_CE(cal_ce), .core_WEN(cal_wen), .core_A(cal_a), .core_D(cal_d),
        .CODE(code), .CAL_DONE(cal_done), .CAL_ERR(cal_err)
    );

    // Every output to the core moves HOLD_DELAY after CLK rises, so that the
    // core's input flops keep their hold time behind the bridge.
    assign #(HOLD_DELAY) core_CE  = cal_ce;
    assign #(HOLD_DELAY) core_WEN = cal_wen;
    assign #(HOLD_DELAY) core_A   = cal_a;
    assign #(HOLD_DELAY) core_D   = cal_d;
    assign #(HOLD_DELAY) CODE     = code;

endmodule
