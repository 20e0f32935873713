`timescale 1ns/1ps

module kld_dac_decode (
    input  logic       clk,
    input  logic       rst,
    input  logic [5:0] main,
    input  logic [3:0] pre,
    input  logic [4:0] post,
    output logic main_b0, main_b1,
    output logic main_u1, main_u2, main_u3, main_u4, main_u5, main_u6, main_u7, main_u8,
    output logic main_u9, main_u10, main_u11, main_u12, main_u13, main_u14, main_u15,
    output logic pre_b0, pre_b1, pre_u1, pre_u2, pre_u3,
    output logic post_b0, post_b1,
    output logic post_u1, post_u2, post_u3, post_u4, post_u5, post_u6, post_u7
);

    logic [15:1] main_u;
    logic [3:1]  pre_u;
    logic [7:1]  post_u;

    always_ff @(posedge clk) begin
        if (rst) begin
            {main_b1, main_b0} <= 2'b11;
            main_u <= '1;
            {pre_b1, pre_b0} <= '0;
            pre_u <= '0;
            {post_b1, post_b0} <= '0;
            post_u <= '0;
        end else begin
            {main_b1, main_b0} <= main[1:0];
            {pre_b1, pre_b0} <= pre[1:0];
            {post_b1, post_b0} <= post[1:0];
            for (int k = 1; k <= 15; k++) main_u[k] <= 4'(main >> 2) >= k;
            for (int k = 1; k <= 3; k++) pre_u[k] <= 2'(pre >> 2) >= k;
            for (int k = 1; k <= 7; k++) post_u[k] <= 3'(post >> 2) >= k;
        end
    end

    assign {main_u15, main_u14, main_u13, main_u12, main_u11, main_u10, main_u9, main_u8,
            main_u7, main_u6, main_u5, main_u4, main_u3, main_u2, main_u1} = main_u;
    assign {pre_u3, pre_u2, pre_u1} = pre_u;
    assign {post_u7, post_u6, post_u5, post_u4, post_u3, post_u2, post_u1} = post_u;

endmodule
