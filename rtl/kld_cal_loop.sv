`timescale 1ns/1ps

module kld_cal_loop #(
    parameter int         WIDTH    = 7,
    parameter int         SEARCH   = 5,
    parameter logic       SELECT   = 1'b0,
    parameter logic [7:0] LOW_END  = 8'd32,
    parameter logic [7:0] HIGH_END = 8'd95
) (
    input  logic             clk,
    input  logic             rst,
    input  logic             start,
    input  logic             live,

    input  logic             load,
    input  logic             next_sel,
    input  logic             next_swap,
    input  logic             slot_swap,
    input  logic             done,
    input  logic             done_sel,
    input  logic             done_swap,
    input  logic             decision,

    output logic             want_a,
    output logic             want_b,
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
    localparam logic [WIDTH-1:0] SEARCH_MID = 1 << (SEARCH - 1);

    // the comparator answer with the swap taken out: the sensed quantity is above its target
    logic too_high, mine;
    assign too_high = decision ^ done_swap;
    assign mine = done && done_sel == SELECT;

    // slots still to be loaded for A's approximation and B's search
    logic [3:0] slots_a, slots_b;

    always_ff @(posedge clk) begin
        if (rst || live) begin
            slots_a <= '0;
            slots_b <= '0;
        end else if (start) begin
            slots_a <= 4'(WIDTH);
            slots_b <= 4'(SEARCH);
        end else if (load && next_sel == SELECT) begin
            if (slots_a != '0) slots_a <= slots_a - 4'd1;
            else if (slots_b != '0) slots_b <= slots_b - 4'd1;
        end
    end

    assign want_a = live || slots_a != '0 || slots_b == '0;
    assign want_b = live || slots_a == '0;

    // trial bits of A's approximation and of B's search; zero once a tracker tracks
    logic [WIDTH-1:0] bit_a, bit_b;
    logic             last_a, last_b, stepped_a, stepped_b, settled_a, settled_b;
    logic             use_b;

    // A loop that goes live before it acquired drops its search, and B walks from A's code
    // unless its own search has begun.
    logic             drop;
    logic [WIDTH-1:0] held_b;
    assign drop = live && !acquired;
    assign held_b = drop && bit_a != '0 ? code_a : code_b;

    logic [WIDTH-1:0] trial;
    logic             approximate;
    assign trial = done_swap ? bit_b : bit_a;
    assign approximate = !live && trial != '0;

    // a trial bit is cleared when too high and the next one set; otherwise one step
    function automatic logic [WIDTH-1:0] step(input logic [WIDTH-1:0] from, input logic [WIDTH-1:0] bit_now,
                                              input logic search, input logic high);
        logic [WIDTH+1:0] wide;
        wide = {2'b00, from};
        if (search) wide = wide - (high ? {2'b00, bit_now} : '0) + {2'b00, bit_now >> 1};
        else if (high) wide = wide - 1'b1;
        else wide = wide + 1'b1;
        if (wide[WIDTH+1]) return '0;
        if (wide[WIDTH]) return TOP;
        return wide[WIDTH-1:0];
    endfunction

    // Both results of the slot in progress are prepared during the slot, so the captured decision
    // only picks one and the code ports settle early in the next slot.
    logic [WIDTH-1:0] from, trial_now, if_high, if_low, updated;
    logic             search_now;
    assign from = slot_swap ? held_b : code_a;
    assign trial_now = slot_swap ? bit_b : bit_a;
    assign search_now = !live && trial_now != '0;

    always_ff @(posedge clk) begin
        if (rst) begin
            if_high <= MID;
            if_low <= MID;
        end else begin
            if_high <= step(from, trial_now, search_now, 1'b1);
            if_low <= step(from, trial_now, search_now, 1'b0);
        end
    end

    assign updated = too_high ? if_high : if_low;

    // the trackers once the decision in flight is taken; B's search starts at A's result
    logic [WIDTH-1:0] after_a, after_b;
    assign after_a = mine && !done_swap ? updated : code_a;
    assign after_b = mine && (done_swap || (approximate && bit_a == 1)) ? updated : held_b;

    logic [WIDTH-1:0] next_a, next_b, next_bit_a, next_bit_b;
    logic             next_acquired;

    always_comb begin
        next_a = after_a;
        next_b = after_b;
        next_bit_a = drop ? '0 : bit_a;
        next_bit_b = drop ? '0 : bit_b;
        next_acquired = acquired || live;
        if (start) begin
            next_a = MID;
            next_b = MID;
            next_bit_a = MID;
            next_bit_b = '0;
            next_acquired = 1'b0;
        end else if (mine) begin
            if (approximate && !done_swap) begin
                next_bit_a = bit_a >> 1;
                if (bit_a == 1) next_bit_b = SEARCH_MID;
            end
            if (approximate && done_swap) begin
                next_bit_b = bit_b >> 1;
                if (bit_b == 1) next_acquired = 1'b1;
            end
        end
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            code_a <= MID;
            code_b <= MID;
            bit_a <= '0;
            bit_b <= '0;
            acquired <= 1'b0;
        end else begin
            code_a <= next_a;
            code_b <= next_b;
            bit_a <= next_bit_a;
            bit_b <= next_bit_b;
            acquired <= next_acquired;
        end
    end

    // a tracker has settled while each step reverses the one before
    always_ff @(posedge clk) begin
        if (rst || start) begin
            {last_a, last_b, stepped_a, stepped_b, settled_a, settled_b} <= '0;
        end else if (mine && !approximate && next_acquired) begin
            if (done_swap) begin
                settled_b <= stepped_b && (too_high != last_b);
                last_b <= too_high;
                stepped_b <= 1'b1;
            end else begin
                settled_a <= stepped_a && (too_high != last_a);
                last_a <= too_high;
                stepped_a <= 1'b1;
            end
        end
    end

    always_ff @(posedge clk) begin
        if (rst) use_b <= 1'b0;
        else if (load && next_sel == SELECT) use_b <= next_swap;
    end

    // The analog side takes the trackers' next state, so that a decision taken at the end of one
    // slot already sets the code of the next, even when both slots belong to the same tracker.
    assign code = use_b ? after_b : after_a;

    logic [WIDTH:0] sum;
    assign sum = {1'b0, code_a} + {1'b0, code_b} + 1'b1;
    assign mean = sum[WIDTH:1];

    assign converged = acquired && settled_a && settled_b;
    assign exhausted = acquired && (8'(mean) <= LOW_END || 8'(mean) >= HIGH_END);

endmodule
