// Reset test of the calibration logic
`timescale 1ns / 1ps

module tb_reset;

    logic       clk = 1'b0, rst_n;
    logic       ce = 1'b0, wen = 1'b0, test_code_en = 1'b0;
    logic [4:0] a = 5'd0;
    logic [7:0] d = 8'h00, q = 8'hFF;
    logic [2:0] test_code = 3'd0;
    logic       core_ce, core_wen, cal_done, cal_err;
    logic [4:0] core_a;
    logic [7:0] core_d;
    logic [2:0] code;
    int         unknown_outputs = 0;

    goa5t_cal dut (
        .CLK(clk), .RST_N(rst_n), .CE(ce), .WEN(wen), .A(a), .D(d),
        .TEST_CODE_EN(test_code_en), .TEST_CODE(test_code), .Q(q),
        .core_CE(core_ce), .core_WEN(core_wen), .core_A(core_a), .core_D(core_d),
        .CODE(code), .CAL_DONE(cal_done), .CAL_ERR(cal_err)
    );

    // count output bits that are X or Z
    task automatic check(input string when);
        logic [20:0] outputs;
        int          count = 0;
        outputs = {core_ce, core_wen, core_a, core_d, code, cal_done, cal_err};
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                count++;
        $display("tb_reset: %0d unknown output bits %s", count, when);
        unknown_outputs += count;
    endtask

    initial begin
        // +no_reset leaves RST_N unknown until its release, a case that must fail
        #1 if (!$test$plusargs("no_reset")) rst_n = 1'b0;
        #4 check("in reset before any clock");
        repeat (2) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
        check("in reset after two clocks");
        rst_n = 1'b1;
        #10 clk = 1'b1;
        #1 check("one clock after release");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
