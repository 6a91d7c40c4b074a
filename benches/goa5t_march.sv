// March sequencer and checker
`timescale 1ns / 1ps

module goa5t_march (
    input  logic       CLK,
    input  logic [7:0] Q,
    input  logic       CAL_DONE,
    input  logic       CAL_ERR,
    input  logic [2:0] CODE,
    input  logic       CORE_CE,
    input  logic       CORE_WEN,
    input  logic [4:0] CORE_A,
    input  logic [7:0] CORE_D,
    output logic       RST_N,
    output logic       CE,
    output logic       WEN,
    output logic [4:0] A,
    output logic [7:0] D,
    output logic       TEST_CODE_EN,
    output logic [2:0] TEST_CODE,
    output logic       MARK1,
    output logic       MARK2,
    output logic       FINISH
);

    // a request driven after edge k is performed at k+1 and judged at k+2
    localparam int RESET_CYCLES = 2;
    localparam int CAL_WINDOW   = 64;

    int         edge_count;
    int         bits_ok;
    int         cal_cycles;
    int         cal_code;
    int         cal_err;
    int         c31;
    int         c_all;
    int         cal_excess_steps;
    int         mark1_edge;
    int         mark2_edge;
    logic [7:0] code_failed;
    logic [7:0] code_judged;
    int         sweep_code;
    logic       count_bits;

    logic       pending_read;
    logic       pending_count;
    int         pending_code;
    logic [7:0] pending_expect;
    logic       trial_read;
    logic       trial_written;

    function automatic logic [7:0] checker_word(input int word);
        return (((word >> 1) + (word & 1)) % 2 == 1) ? 8'hFF : 8'h00;
    endfunction

    // judge each read at the second edge after its request
    always @(posedge CLK) begin
        if (pending_read) begin
            if (pending_code >= 0 && Q !== pending_expect)
                code_failed[pending_code] = 1'b1;
            if (pending_count)
                for (int b = 0; b < 8; b++)
                    if (Q[b] === pending_expect[b])
                        bits_ok++;
        end
        pending_read   = CE && !WEN;
        pending_count  = count_bits;
        pending_code   = sweep_code;
        pending_expect = D;
    end

    // Judge the calibration's own trial reads of word 31 from the core side,
    // as the sweep judges its reads, and never from what goa5t_cal decides.
    // A trial counts only when word 31 was written with 0x00 just before it.
    // CODE at the judging edge is the code that the read was performed at.
    always @(posedge CLK) begin
        if (trial_read && !$isunknown(CODE)) begin
            code_judged[CODE] = 1'b1;
            if (Q !== 8'h00)
                code_failed[CODE] = 1'b1;
        end
        trial_read = 1'b0;
        if (CAL_DONE !== 1'b1 && CORE_CE === 1'b1 && CORE_A === 5'd31) begin
            if (CORE_WEN === 1'b1) begin
                trial_written = (CORE_D === 8'h00);
            end else if (CORE_WEN === 1'b0) begin
                trial_read    = trial_written;
                trial_written = 1'b0;
            end
        end
    end

    // advance one cycle and place the marks
    task automatic tick();
        @(posedge CLK);
        edge_count++;
        MARK1 <= (edge_count == mark1_edge);
        MARK2 <= (edge_count == mark2_edge);
    endtask

    // drive one request for the next cycle (a read carries its expected data on D)
    task automatic request(input logic ce, input logic wen, input int word,
                           input logic [7:0] data, input logic count);
        tick();
        CE         <= ce;
        WEN        <= wen;
        A          <= word[4:0];
        D          <= data;
        count_bits <= count;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) request(1'b0, 1'b0, 0, 8'h00, 1'b0);
    endtask

    // Place a mark on the edge that performs the read of the given word
    // when the checkerboard is read back.
    task automatic write_read_all(input logic invert);
        for (int w = 0; w < 32; w++)
            request(1'b1, 1'b1, w, invert ? ~checker_word(w) : checker_word(w), 1'b0);
        for (int w = 0; w < 32; w++) begin
            if (!invert && w == 1)
                mark1_edge = edge_count + 2;
            if (!invert && w == 3)
                mark2_edge = edge_count + 2;
            request(1'b1, 1'b0, w, invert ? ~checker_word(w) : checker_word(w), 1'b1);
        end
    endtask

    // Switch the override code with a read request that follows a write.
    // The new code reaches the delay line while the access before the read
    // is performed, so that access must not be a read.
    task automatic read_at_code(input int code, input int word);
        request(1'b1, 1'b0, word, 8'h00, 1'b0);
        TEST_CODE_EN <= 1'b1;
        TEST_CODE    <= code[2:0];
        sweep_code   <= code;
    endtask

    // wait until the last read has been judged
    task automatic settle();
        idle(2);
        #1;
    endtask

    initial begin
        edge_count    = 0;
        bits_ok       = 0;
        mark1_edge    = -1;
        mark2_edge    = -1;
        code_failed   = 8'h00;
        code_judged   = 8'h00;
        sweep_code    = -1;
        pending_read  = 1'b0;
        trial_read    = 1'b0;
        trial_written = 1'b0;
        RST_N        <= #1 1'b0;
        CE            = 1'b0;
        WEN           = 1'b0;
        A             = 5'd0;
        D             = 8'h00;
        count_bits    = 1'b0;
        MARK1         = 1'b0;
        MARK2         = 1'b0;
        FINISH        = 1'b0;
        TEST_CODE_EN  = 1'b0;
        TEST_CODE     = 3'd0;

        // reset, then calibration within its window (99 fails the row)
        $display("march: reset for %0d cycles", RESET_CYCLES);
        repeat (RESET_CYCLES) tick();
        RST_N <= 1'b1;
        cal_cycles = 99;
        for (int n = 1; n <= CAL_WINDOW; n++) begin
            tick();
            if (CAL_DONE === 1'b1) begin
                cal_cycles = n - 1;
                break;
            end
        end
        cal_code = CODE;
        cal_err  = (CAL_ERR === 1'b1);
        $display("march: calibration took %0d cycles, code %0d, error %0d",
                 cal_cycles, cal_code, cal_err);

        // Word 31's lowest passing code. A code that the calibration's trials
        // did not judge is read here, after a write, until word 31 passes.
        $display("march: calibration's trial reads judged codes %b, failed %b",
                 code_judged, code_failed);
        c31 = 8;
        for (int c = 0; c < 8; c++) begin
            if (!code_judged[c]) begin
                $display("march: word 31 at code %0d from cycle %0d", c, edge_count + 1);
                request(1'b1, 1'b1, 31, 8'h00, 1'b0);
                read_at_code(c, 31);
                settle();
                code_judged[c] = 1'b1;
            end
            if (!code_failed[c]) begin
                c31 = c;
                break;
            end
        end
        $display("march: word 31 first passes at code %0d", c31);

        // Read every word from that code upward. At the first code only the
        // words of half 1 are rewritten, because the calibration left ones in
        // them and the words of half 0 still hold the zeros that the bench set
        // and have not been read since. Later codes rewrite every word.
        c_all = 8;
        for (int c = c31; c < 8; c++) begin
            code_failed[c] = 1'b0;
            for (int w = (c == c31) ? 1 : 0; w < 32; w += (c == c31) ? 2 : 1)
                request(1'b1, 1'b1, w, 8'h00, 1'b0);
            read_at_code(c, 0);
            for (int w = 1; w < 32; w++)
                request(1'b1, 1'b0, w, 8'h00, 1'b0);
            settle();
            $display("march: every word at code %0d: %s", c, code_failed[c] ? "fail" : "pass");
            if (!code_failed[c]) begin
                c_all = c;
                break;
            end
        end
        TEST_CODE_EN <= 1'b0;
        sweep_code   <= -1;

        // checkerboard and its inverse at the calibrated code
        $display("march: checkerboard from cycle %0d", edge_count + 1);
        write_read_all(1'b0);
        $display("march: inverse checkerboard from cycle %0d", edge_count + 1);
        write_read_all(1'b1);
        settle();
        $display("march: %0d of 512 bits read correctly", bits_ok);

        // 99 fails the row: no code read every word correctly
        cal_excess_steps = (c_all < 8) ? cal_code - c_all : 99;

        $display("bits_ok = %0d", bits_ok);
        $display("cal_cycles = %0d", cal_cycles);
        $display("cal_excess_steps = %0d", cal_excess_steps);
        $display("cal_code = %0d", cal_code);
        $display("cal_err = %0d", cal_err);
        FINISH <= 1'b1;
        tick();
        $finish;
    end

endmodule
