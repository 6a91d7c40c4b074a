// March bench around the behavioural core
`timescale 1ns / 1ps

module tb_march;

    logic       clk = 1'b0;
    logic [7:0] q;
    logic       ce, wen, mark1, mark2, finish;
    logic [4:0] a;
    logic [7:0] d;
    logic [2:0] code;

    always #10 clk = ~clk;

    goa5t_march_top bench (
        .CLK(clk), .Q(q), .core_CE(ce), .core_WEN(wen), .core_A(a), .core_D(d),
        .CODE(code), .MARK1(mark1), .MARK2(mark2), .FINISH(finish)
    );

    goa5t_core_model core (
        .CLK(clk), .CE(ce), .WEN(wen), .A(a), .D(d), .CODE(code), .Q(q)
    );

    // report where the marks fall, counted in CLK edges
    int edges = 0;
    always @(posedge clk) edges++;
    always @(posedge mark1) $display("mark1_edge = %0d", edges);
    always @(posedge mark2) $display("mark2_edge = %0d", edges);
    always @(posedge mark1) $display("mark1_read_word = %0d", a);

    // Make the calibration skip one code, as a faulty one would: once its
    // code reaches the given value, move it one step further before the
    // trial read.
    initial begin
        int skip;
        if ($value$plusargs("cal_skip=%d", skip)) begin
            wait (bench.calibration.code === skip[2:0]);
            @(negedge clk);
            bench.calibration.code = skip[2:0] + 3'd1;
        end
    end

    // stop a run that never finishes
    initial begin
        #(20 * 2000);
        $display("tb_march: timeout");
        $finish;
    end

endmodule
