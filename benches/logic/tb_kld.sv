`timescale 1ns/1ps

module tb_kld;

    logic clk125 = 1'b0;
    logic clk250 = 1'b0;
    logic rst;
    logic [4:0] reg_addr;
    logic [7:0] reg_wdata;
    logic reg_write;
    logic [15:0] word;
    logic decision;
    logic [7:0] reg_rdata;
    logic [7:0] d;
    logic main_b0;
    logic main_b1;
    logic main_u1;
    logic main_u2;
    logic main_u3;
    logic main_u4;
    logic main_u5;
    logic main_u6;
    logic main_u7;
    logic main_u8;
    logic main_u9;
    logic main_u10;
    logic main_u11;
    logic main_u12;
    logic main_u13;
    logic main_u14;
    logic main_u15;
    logic pre_b0;
    logic pre_b1;
    logic pre_u1;
    logic pre_u2;
    logic pre_u3;
    logic post_b0;
    logic post_b1;
    logic post_u1;
    logic post_u2;
    logic post_u3;
    logic post_u4;
    logic post_u5;
    logic post_u6;
    logic post_u7;
    logic [5:0] term;
    logic [6:0] rterm;
    logic [7:0] dcc;
    logic det_sel;
    logic det_swap;
    logic cmp_clk;
    logic [7:0] status;
    logic term_converged;
    logic term_exhausted;
    logic dcc_converged;
    logic dcc_exhausted;
    logic tap_error;
    logic traffic;
    logic prbs_locked;

    // both clocks come from one process, so their shared edges land in the same step
    always begin
        #2 clk250 = 1'b1; clk125 = 1'b1;
        #2 clk250 = 1'b0;
        #2 clk250 = 1'b1; clk125 = 1'b0;
        #2 clk250 = 1'b0;
    end

    kld_top top (.*);

endmodule
