`timescale 1ns/1ps

// kld_top's DCC loop alone. The termination loop is disabled, so the sequencer acquires the DCC
// loop and then keeps it tracking in TRAFFIC. Every port is a scalar with its own bridge.
module dcc_loop (
    input  logic clk125,
    input  logic clk250,
    input  logic rst,
    input  logic decision,

    output logic dcc7, dcc6, dcc5, dcc4, dcc3, dcc2, dcc1, dcc0,
    output logic det_sel,
    output logic det_swap,
    output logic cmp_clk
);

    logic term_start, dcc_start, term_request, dcc_request, traffic, flush;
    logic [1:0] dcc_want;
    logic term_converged, term_exhausted, dcc_converged, dcc_exhausted;
    logic load, next_sel, next_swap, done, acquired;
    logic update, update_sel, update_swap, update_decision;
    logic [7:0] code, code_a, code_b, mean, status;

    assign term_converged = 1'b0;
    assign term_exhausted = 1'b0;

    kld_seq seq (
        .clk(clk125), .rst, .run(1'b1), .term_enable(1'b0), .dcc_enable(1'b1), .timeout(8'd32),
        .done, .done_sel(det_sel),
        .term_converged, .term_exhausted, .dcc_converged, .dcc_exhausted,
        .term_start, .dcc_start, .term_request, .dcc_request, .traffic, .flush, .status
    );

    kld_det det (
        .clk(clk125), .clk250, .rst, .flush, .interval(8'd2), .term_request, .dcc_request,
        .term_want(2'b11), .dcc_want, .decision,
        .det_sel, .det_swap, .cmp_clk,
        .load, .next_sel, .next_swap, .done, .update, .update_sel, .update_swap, .update_decision
    );

    kld_cal_loop #(.WIDTH(8), .SEARCH(5), .SELECT(1'b1), .LOW_END(8'd0), .HIGH_END(8'd255)) dcc_loop (
        .clk(clk125), .rst, .start(dcc_start), .live(traffic),
        .load, .next_sel, .next_swap, .slot_swap(det_swap), .done(update), .done_sel(update_sel),
        .done_swap(update_swap),
        .decision(update_decision), .want_a(dcc_want[1]), .want_b(dcc_want[0]),
        .code, .code_a, .code_b, .mean,
        .acquired, .converged(dcc_converged), .exhausted(dcc_exhausted)
    );

    assign {dcc7, dcc6, dcc5, dcc4, dcc3, dcc2, dcc1, dcc0} = code ^ 8'h80;

    // the bench reads slot starts and decisions at the clk125 edge, and the trackers between edges
    integer log_file;
    initial log_file = $fopen("loop.txt", "w");

    always @(posedge clk125) begin
        if (!rst && done && det_sel)
            $fwrite(log_file, "decision %0.4f %0d %0d\n", $realtime, det_swap, decision);
        if (!rst && load)
            $fwrite(log_file, "slot %0.4f %0d %0d\n", $realtime, next_sel, next_swap);
    end

    always @(negedge clk125) begin
        if (!rst) begin
            $fwrite(log_file, "state %0.4f %0d %0d %0d %0d %0d\n", $realtime, code_a, code_b, acquired,
                    dcc_converged, dcc_exhausted);
            $fflush(log_file);
        end
    end

endmodule
