`timescale 1ns/1ps

module kld_top (
    input  logic        clk125,
    input  logic        clk250,
    input  logic        rst,

    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,

    input  logic [15:0] word,
    output logic [7:0]  d,

    output logic main_b0, main_b1,
    output logic main_u1, main_u2, main_u3, main_u4, main_u5, main_u6, main_u7, main_u8,
    output logic main_u9, main_u10, main_u11, main_u12, main_u13, main_u14, main_u15,
    output logic pre_b0, pre_b1, pre_u1, pre_u2, pre_u3,
    output logic post_b0, post_b1,
    output logic post_u1, post_u2, post_u3, post_u4, post_u5, post_u6, post_u7,

    output logic [5:0]  term,
    output logic [6:0]  rterm,
    output logic [7:0]  dcc,
    output logic        det_sel,
    output logic        det_swap,
    output logic        cmp_clk,
    input  logic        decision,

    output logic [7:0]  status,
    output logic        term_converged,
    output logic        term_exhausted,
    output logic        dcc_converged,
    output logic        dcc_exhausted,
    output logic        tap_error,
    output logic        traffic,
    output logic        prbs_locked
);

    // registers
    logic        run, term_enable, dcc_enable, count_clear, count_read;
    logic [3:0]  pre;
    logic [4:0]  post;
    logic [5:0]  main;
    logic [7:0]  interval, timeout;
    logic [1:0]  prbs_generate, prbs_check;
    logic [15:0] errors;
    logic [7:0]  errors_high;
    logic [6:0]  rterm_a, rterm_b, rterm_mean;
    logic [7:0]  dcc_a, dcc_b, dcc_mean, dcc_code;
    logic        term_acquired, dcc_acquired;

    kld_regs regs (
        .clk(clk125), .rst, .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
        .run, .term_enable, .dcc_enable, .pre, .post, .main, .interval, .timeout,
        .prbs_generate, .prbs_check, .count_clear, .count_read, .tap_error,
        .status,
        .flags({2'b00, prbs_locked, traffic, dcc_exhausted, dcc_converged, term_exhausted, term_converged}),
        .term, .rterm_a, .rterm_b,
        .dcc(dcc_mean ^ 8'h80), .dcc_a(dcc_a ^ 8'h80), .dcc_b(dcc_b ^ 8'h80),
        .errors_low(errors[7:0]), .errors_high
    );

    kld_dac_decode dac_decode (
        .clk(clk125), .rst, .main, .pre, .post,
        .main_b0, .main_b1,
        .main_u1, .main_u2, .main_u3, .main_u4, .main_u5, .main_u6, .main_u7, .main_u8,
        .main_u9, .main_u10, .main_u11, .main_u12, .main_u13, .main_u14, .main_u15,
        .pre_b0, .pre_b1, .pre_u1, .pre_u2, .pre_u3,
        .post_b0, .post_b1,
        .post_u1, .post_u2, .post_u3, .post_u4, .post_u5, .post_u6, .post_u7
    );

    // sequencer and detector
    logic term_start, dcc_start, term_request, dcc_request, flush;
    logic [1:0] term_want, dcc_want;
    logic load, next_sel, next_swap, done;
    logic update, update_sel, update_swap, update_decision;

    kld_seq seq (
        .clk(clk125), .rst, .run, .term_enable, .dcc_enable, .timeout,
        .done, .done_sel(det_sel),
        .term_converged, .term_exhausted, .dcc_converged, .dcc_exhausted,
        .term_start, .dcc_start, .term_request, .dcc_request, .traffic, .flush, .status
    );

    kld_det det (
        .clk(clk125), .clk250, .rst, .flush, .interval, .term_request, .dcc_request, .term_want, .dcc_want,
        .decision,
        .det_sel, .det_swap, .cmp_clk,
        .load, .next_sel, .next_swap, .done, .update, .update_sel, .update_swap, .update_decision
    );

    // loops
    kld_cal_loop #(.WIDTH(7), .SEARCH(5), .SELECT(1'b0), .LOW_END(8'd32), .HIGH_END(8'd95)) term_loop (
        .clk(clk125), .rst, .start(term_start), .live(traffic),
        .load, .next_sel, .next_swap, .slot_swap(det_swap), .done(update), .done_sel(update_sel),
        .done_swap(update_swap),
        .decision(update_decision), .want_a(term_want[1]), .want_b(term_want[0]),
        .code(rterm), .code_a(rterm_a), .code_b(rterm_b), .mean(rterm_mean),
        .acquired(term_acquired), .converged(term_converged), .exhausted(term_exhausted)
    );

    // the dcc trackers count in offset binary; the clock path takes two's complement
    kld_cal_loop #(.WIDTH(8), .SEARCH(5), .SELECT(1'b1), .LOW_END(8'd0), .HIGH_END(8'd255)) dcc_loop (
        .clk(clk125), .rst, .start(dcc_start), .live(traffic),
        .load, .next_sel, .next_swap, .slot_swap(det_swap), .done(update), .done_sel(update_sel),
        .done_swap(update_swap),
        .decision(update_decision), .want_a(dcc_want[1]), .want_b(dcc_want[0]),
        .code(dcc_code), .code_a(dcc_a), .code_b(dcc_b), .mean(dcc_mean),
        .acquired(dcc_acquired), .converged(dcc_converged), .exhausted(dcc_exhausted)
    );

    assign dcc = dcc_code ^ 8'h80;

    // driver terminations take the trackers' mean, 32 codes below the replica's
    logic [5:0] term_target;
    assign term_target = rterm_mean <= 7'd32 ? 6'd0 : rterm_mean >= 7'd95 ? 6'd63 : 6'(rterm_mean - 7'd32);

    // in traffic the driver's code moves one step at a termination update at most
    always_ff @(posedge clk125) begin
        if (rst) term <= 6'd32;
        else if (term_acquired) begin
            if (!traffic) term <= term_target;
            else if (update && !update_sel && term_target > term) term <= term + 6'd1;
            else if (update && !update_sel && term_target < term) term <= term - 6'd1;
        end
    end

    // data path
    logic [15:0] prbs_word, data;
    logic        use_prbs;

    assign use_prbs = prbs_generate == 2'd1 || prbs_generate == 2'd2;

    // the checker takes the word a cycle late, so that the host's port delay and the
    // checker's sixteen steps do not share one cycle
    logic [15:0] received;

    always_ff @(posedge clk125) begin
        if (rst) received <= '0;
        else received <= word;
    end

    kld_prbs prbs (
        .clk(clk125), .rst, .generate_mode(prbs_generate), .check_mode(prbs_check),
        .rx(received), .count_clear, .count_read, .tx(prbs_word), .locked(prbs_locked), .errors,
        .errors_high
    );

    always_ff @(posedge clk125) begin
        if (rst || !traffic) data <= '0;
        else data <= use_prbs ? prbs_word : word;
    end

    kld_gearbox gearbox (.clk125, .clk250, .rst, .word(data), .d);

endmodule
