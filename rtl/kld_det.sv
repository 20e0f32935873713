`timescale 1ns/1ps

module kld_det (
    input  logic       clk,
    input  logic       clk250,
    input  logic       rst,
    input  logic       flush,
    input  logic [7:0] interval,
    input  logic       term_request,
    input  logic       dcc_request,
    input  logic [1:0] term_want,
    input  logic [1:0] dcc_want,
    input  logic       decision,

    output logic       det_sel,
    output logic       det_swap,
    output logic       cmp_clk,

    output logic       load,
    output logic       next_sel,
    output logic       next_swap,
    output logic       done,

    output logic       update,
    output logic       update_sel,
    output logic       update_swap,
    output logic       update_decision
);

    // det_sel is 0 for term_sense and 1 for dcc_sense; a slot is one decision at one swap
    logic       busy, armed;
    logic [7:0] count, period;
    logic       wanted, paired, term_b_only, dcc_b_only;

    // A slot in flight when the sequencer passes through IDLE is dropped, so that no decision
    // taken before a restart reaches a loop or the time-out count.
    assign period = interval < 8'd2 ? 8'd2 : interval;
    assign done = busy && count == '0 && !flush;
    assign wanted = det_sel ? dcc_request : term_request;
    assign paired = det_sel ? &dcc_want : &term_want;
    assign term_b_only = !term_want[1];
    assign dcc_b_only = !dcc_want[1];

    // a loop asks for tracker A alone, B alone, or both in pairs ({A, B} in *_want)
    always_comb begin
        if (busy && !det_swap && wanted && paired) begin
            next_sel = det_sel;
            next_swap = 1'b1;
        end else begin
            if (term_request && dcc_request) next_sel = busy ? ~det_sel : 1'b0;
            else next_sel = dcc_request;
            next_swap = next_sel ? dcc_b_only : term_b_only;
        end
    end

    assign load = (!busy || done) && (term_request || dcc_request);

    always_ff @(posedge clk) begin
        if (rst) begin
            busy <= 1'b0;
            count <= '0;
            det_sel <= 1'b0;
            det_swap <= 1'b0;
            armed <= 1'b0;
        end else if (flush) begin
            busy <= 1'b0;
            count <= '0;
            armed <= 1'b0;
        end else begin
            armed <= busy && count == 8'd1;
            if (load) begin
                busy <= 1'b1;
                count <= period - 8'd1;
                det_sel <= next_sel;
                det_swap <= next_swap;
            end else if (done) begin
                busy <= 1'b0;
            end else if (busy) begin
                count <= count - 8'd1;
            end
        end
    end

    // The answer is captured at the end of its slot and the loops take it one cycle later,
    // because the comparator's delay leaves too little of the cycle for their update logic.
    always_ff @(posedge clk) begin
        if (rst) begin
            update <= 1'b0;
            update_sel <= 1'b0;
            update_swap <= 1'b0;
            update_decision <= 1'b0;
        end else begin
            update <= done;
            update_sel <= det_sel;
            update_swap <= det_swap;
            update_decision <= decision;
        end
    end

    // the comparator clock rises on the clk250 edge in the middle of a slot's last cycle, which gives
    // the sense nodes half a cycle more to settle; the answer is still read 4 ns later
    always_ff @(posedge clk250) begin
        if (rst) cmp_clk <= 1'b0;
        else cmp_clk <= armed;
    end

endmodule
