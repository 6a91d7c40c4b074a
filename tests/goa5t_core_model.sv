// Behavioural core for the logic tests
`timescale 1ns / 1ps

module goa5t_core_model (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WEN,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic [2:0] CODE,
    output logic [7:0] Q
);

    // strobe timing after the edge that takes a read
    localparam real STROBE_TIME = 4.0;
    localparam real Q_TIME      = 5.0;

    logic [7:0] memory [32];
    int         threshold [32];
    logic       read_since_write [32];
    int         stuck_word, stuck_bit, stuck_value;
    bit         q_unknown, decay, content;

    // Start every word at 0, as the march bench's .ic does, with a stuck
    // bit already in place.
    initial begin
        int common, value;
        if (!$value$plusargs("stuck_word=%d", stuck_word))
            stuck_word = -1;
        if (!$value$plusargs("stuck_bit=%d", stuck_bit))
            stuck_bit = 0;
        if (!$value$plusargs("stuck_value=%d", stuck_value))
            stuck_value = 0;
        if (!$value$plusargs("threshold=%d", common))
            common = 0;
        for (int w = 0; w < 32; w++) begin
            threshold[w] = common;
            if ($value$plusargs($sformatf("threshold%0d=%%d", w), value))
                threshold[w] = value;
            memory[w] = stored(w, 8'h00);
            read_since_write[w] = 1'b0;
        end
        q_unknown = $test$plusargs("q_unknown");
        decay     = $test$plusargs("decay");
        content   = $test$plusargs("content");
        Q = 8'h00;
    end

    function automatic logic [7:0] stored(input int word, input logic [7:0] data);
        logic [7:0] value = data;
        if (word == stuck_word)
            value[stuck_bit] = stuck_value[0];
        return value;
    endfunction

    // take a request on the rising edge
    always @(posedge CLK) begin
        if (CE === 1'b1 && WEN === 1'b1) begin
            memory[A] <= stored(A, D);
            read_since_write[A] <= 1'b0;
        end else if (CE === 1'b1 && WEN === 1'b0) begin
            read_word(A);
        end
    end

    function automatic bit mates_all_ones(input logic [4:0] word);
        for (int mate = word[0]; mate < 32; mate += 2)
            if (mate != word && memory[mate] !== 8'hFF)
                return 1'b0;
        return 1'b1;
    endfunction

    // An early strobe reads 1 on every bit, and a decaying word read twice
    // without a write in between reads as if it had flipped to 1. With
    // content, a word whose column-mates all hold ones needs one code more.
    task automatic read_word(input logic [4:0] word);
        logic [7:0] value;
        int         code, needed;
        #(STROBE_TIME);
        code   = CODE;
        needed = threshold[word];
        if (content && mates_all_ones(word))
            needed++;
        if (code < needed || (decay && read_since_write[word]))
            value = 8'hFF;
        else
            value = memory[word];
        read_since_write[word] = 1'b1;
        #(Q_TIME - STROBE_TIME);
        Q = q_unknown ? 8'bx : value;
    endtask

endmodule
