`timescale 1ns/1ps

module kld_cal_loop #(
    parameter int         WIDTH    = 7,
    parameter logic       SELECT   = 1'b0,
    parameter logic [7:0] LOW_END  = 8'd32,
    parameter logic [7:0] HIGH_END = 8'd95
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             start,

    input  logic             load,
    input  logic             next_sel,
    input  logic             next_swap,
    input  logic             done,
    input  logic             done_sel,
    input  logic             done_swap,
    input  logic             decision,

    output logic [WIDTH-1:0] code,
    output logic [WIDTH-1:0] code_a,
    output logic [WIDTH-1:0] code_b,
    output logic [WIDTH-1:0] mean,
    output logic             acquired,
    output logic             converged,
    output logic             exhausted
);

    localparam logic [WIDTH-1:0] MID = 1 << (WIDTH - 1);
    localparam logic [WIDTH-1:0] TOP = '1;

    // the comparator answer with the swap taken out: the sensed quantity is above its target
    logic too_high, mine;
    assign too_high = decision ^ done_swap;
    assign mine = done && done_sel == SELECT;

    logic [WIDTH-1:0] bit_mask;
    logic             use_b;
    logic             last_a, last_b, stepped_a, stepped_b, settled_a, settled_b;

    logic [WIDTH-1:0] current, updated;
    assign current = done_swap ? code_b : code_a;

    // successive approximation, then one step an update
    always_comb begin
        updated = current;
        if (!acquired) begin
            if (too_high) updated = current & ~bit_mask;
            updated = updated | (bit_mask >> 1);
        end else if (too_high) begin
            if (current != '0) updated = current - 1'b1;
        end else begin
            if (current != TOP) updated = current + 1'b1;
        end
    end

    always_ff @(posedge clk) begin
        if (rst || start) begin
            code_a <= MID;
            code_b <= MID;
            bit_mask <= MID;
            acquired <= 1'b0;
            {last_a, last_b, stepped_a, stepped_b, settled_a, settled_b} <= '0;
        end else if (mine) begin
            if (done_swap) code_b <= updated;
            else code_a <= updated;

            if (!acquired && done_swap) begin
                bit_mask <= bit_mask >> 1;
                if (bit_mask[0]) acquired <= 1'b1;
            end

            // a tracker has settled while each step reverses the one before
            if (acquired && !done_swap) begin
                settled_a <= stepped_a && (too_high != last_a);
                last_a <= too_high;
                stepped_a <= 1'b1;
            end
            if (acquired && done_swap) begin
                settled_b <= stepped_b && (too_high != last_b);
                last_b <= too_high;
                stepped_b <= 1'b1;
            end
        end
    end

    always_ff @(posedge clk) begin
        if (rst) use_b <= 1'b0;
        else if (load && next_sel == SELECT) use_b <= next_swap;
    end

    assign code = use_b ? code_b : code_a;

    logic [WIDTH:0] sum;
    assign sum = {1'b0, code_a} + {1'b0, code_b} + 1'b1;
    assign mean = sum[WIDTH:1];

    assign converged = acquired && settled_a && settled_b;
    assign exhausted = acquired && (8'(mean) <= LOW_END || 8'(mean) >= HIGH_END);

endmodule
