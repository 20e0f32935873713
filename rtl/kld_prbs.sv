`timescale 1ns/1ps

module kld_prbs (
    input  logic        clk,
    input  logic        rst,
    input  logic [1:0]  generate_mode,
    input  logic [1:0]  check_mode,
    input  logic [15:0] rx,
    input  logic        count_clear,
    input  logic        count_read,
    output logic [15:0] tx,
    output logic        locked,
    output logic [15:0] errors,
    output logic [7:0]  errors_high
);

    // modes: 1 is PRBS7 (x^7 + x^6 + 1), 2 is PRBS31 (x^31 + x^28 + 1); bit 0 goes first
    localparam int LOCK_WORDS = 4;
    localparam int LOSS_ERRORS = 8;

    // sixteen steps of the register: {next history, expected word}; the history shifts in the
    // received bit while searching and its own bit once locked
    function automatic logic [46:0] advance(input logic [30:0] history, input logic [1:0] mode,
                                            input logic [15:0] received, input logic own);
        logic [15:0] bits;
        logic        next;
        for (int i = 0; i < 16; i++) begin
            next = mode == 2'd2 ? history[30] ^ history[27] : history[6] ^ history[5];
            bits[i] = next;
            history = {history[29:0], own ? next : received[i]};
        end
        return {history, bits};
    endfunction

    // generator
    logic [30:0] gen_state, gen_next;
    logic [15:0] gen_word;

    assign {gen_next, gen_word} = advance(gen_state, generate_mode, 16'd0, 1'b1);

    always_ff @(posedge clk) begin
        if (rst) begin
            gen_state <= '1;
            tx <= '0;
        end else if (generate_mode == 2'd1 || generate_mode == 2'd2) begin
            gen_state <= gen_next;
            tx <= gen_word;
        end else begin
            gen_state <= '1;
            tx <= '0;
        end
    end

    // checker: self-synchronising on the received bits until locked, then free-running
    logic [30:0] check_state, check_next;
    logic [15:0] expected, mismatch;
    logic [4:0]  mismatches;
    logic [2:0]  clean_words;
    logic        checking;

    assign checking = check_mode == 2'd1 || check_mode == 2'd2;

    assign {check_next, expected} = advance(check_state, check_mode, rx, locked);
    assign mismatch = rx ^ expected;
    assign mismatches = 5'($countones(mismatch));

    always_ff @(posedge clk) begin
        if (rst || !checking) begin
            check_state <= '0;
            clean_words <= '0;
            locked <= 1'b0;
        end else begin
            check_state <= check_next;
            if (!locked) begin
                if (mismatches != 0 || check_next == '0) clean_words <= '0;
                else if (clean_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
                else clean_words <= clean_words + 3'd1;
            end else if (mismatches >= 5'(LOSS_ERRORS)) begin
                locked <= 1'b0;
                clean_words <= '0;
            end
        end
    end

    // error count, saturating; a clear keeps the errors of its own cycle
    logic [16:0] sum;
    logic        counting;
    assign sum = {1'b0, errors} + {12'd0, mismatches};
    assign counting = checking && locked;

    always_ff @(posedge clk) begin
        if (rst) errors <= '0;
        else if (count_clear) errors <= counting ? {11'd0, mismatches} : '0;
        else if (counting) errors <= sum[16] ? 16'hffff : sum[15:0];
    end

    // the high byte is taken at the edge that reads the low byte, so a read of both is one count
    always_ff @(posedge clk) begin
        if (rst) errors_high <= '0;
        else if (count_read) errors_high <= errors[15:8];
    end

endmodule
