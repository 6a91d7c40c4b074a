// Strobe calibration
`timescale 1ns / 1ps

module goa5t_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WEN,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       TEST_CODE_EN,
    input  logic [2:0] TEST_CODE,
    input  logic [7:0] Q,
    output logic       core_CE,
    output logic       core_WEN,
    output logic [4:0] core_A,
    output logic [7:0] core_D,
    output logic [2:0] CODE,
    output logic       CAL_DONE,
    output logic       CAL_ERR
);

    localparam logic [4:0] CAL_WORD = 5'd31;

    typedef enum logic [2:0] {
        START,
        FILL,
        WRITE,
        READ,
        CHECK,
        DONE
    } state_t;

    state_t     state;
    logic [2:0] code;
    logic [3:0] row;

    // Fill the calibration word's column-mates (rows 0 to 14 of half 1) with
    // ones first. Column-mates at 1 load WE with their N1 channels and make
    // the read of 0 slowest, and the array's content at start-up is unknown.
    // Then write, read, and judge the read two edges later.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= START;
            code     <= 3'd0;
            row      <= 4'd0;
            CAL_DONE <= 1'b0;
            CAL_ERR  <= 1'b0;
        end else begin
            case (state)
                START: state <= FILL;
                FILL: begin
                    row <= row + 4'd1;
                    if (row == CAL_WORD[4:1] - 4'd1)
                        state <= WRITE;
                end
                WRITE: state <= READ;
                READ:  state <= CHECK;
                CHECK: begin
                    if (Q == 8'h00) begin
                        if (code != 3'd7)
                            code <= code + 3'd1;
                        CAL_DONE <= 1'b1;
                        state    <= DONE;
                    end else if (code == 3'd7) begin
                        CAL_ERR  <= 1'b1;
                        CAL_DONE <= 1'b1;
                        state    <= DONE;
                    end else begin
                        code  <= code + 3'd1;
                        state <= WRITE;
                    end
                end
                default: state <= DONE;
            endcase
        end
    end

    // core port: calibration requests until done, then the user port unregistered
    always_comb begin
        if (state == DONE) begin
            core_CE  = CE;
            core_WEN = WEN;
            core_A   = A;
            core_D   = D;
        end else if (state == FILL) begin
            core_CE  = 1'b1;
            core_WEN = 1'b1;
            core_A   = {row, CAL_WORD[0]};
            core_D   = 8'hFF;
        end else begin
            core_CE  = (state == WRITE) || (state == READ);
            core_WEN = (state == WRITE);
            core_A   = CAL_WORD;
            core_D   = 8'h00;
        end
    end

    // test override of the strobe code
    assign CODE = TEST_CODE_EN ? TEST_CODE : code;

endmodule
