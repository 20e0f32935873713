`timescale 1ns/1ps

module kld_regs (
    input  logic        clk,
    input  logic        rst,
    input  logic [4:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        write,
    output logic [7:0]  rdata,

    output logic        run,
    output logic        term_enable,
    output logic        dcc_enable,
    output logic [3:0]  pre,
    output logic [4:0]  post,
    output logic [5:0]  main,
    output logic [7:0]  interval,
    output logic [7:0]  timeout,
    output logic [1:0]  prbs_generate,
    output logic [1:0]  prbs_check,
    output logic        count_clear,
    output logic        count_read,
    output logic        tap_error,

    input  logic [7:0]  status,
    input  logic [7:0]  flags,
    input  logic [5:0]  term,
    input  logic [6:0]  rterm_a,
    input  logic [6:0]  rterm_b,
    input  logic [7:0]  dcc,
    input  logic [7:0]  dcc_a,
    input  logic [7:0]  dcc_b,
    input  logic [7:0]  errors_low,
    input  logic [7:0]  errors_high
);

    localparam logic [4:0] CTRL     = 5'h00;
    localparam logic [4:0] PRE      = 5'h01;
    localparam logic [4:0] POST     = 5'h02;
    localparam logic [4:0] MAIN     = 5'h03;
    localparam logic [4:0] INTERVAL = 5'h04;
    localparam logic [4:0] TIMEOUT  = 5'h05;
    localparam logic [4:0] PRBS     = 5'h06;
    localparam logic [4:0] ERROR    = 5'h07;
    localparam logic [4:0] STATUS   = 5'h08;
    localparam logic [4:0] FLAGS    = 5'h09;
    localparam logic [4:0] TERM     = 5'h0a;
    localparam logic [4:0] RTERM_A  = 5'h0b;
    localparam logic [4:0] RTERM_B  = 5'h0c;
    localparam logic [4:0] DCC      = 5'h0d;
    localparam logic [4:0] DCC_A    = 5'h0e;
    localparam logic [4:0] DCC_B    = 5'h0f;
    localparam logic [4:0] COUNT_LO = 5'h10;
    localparam logic [4:0] COUNT_HI = 5'h11;

    localparam int SUM_MAX = 28;

    // eight decisions a unit: two units hold A's approximation and B's search of either loop
    localparam logic [7:0] TIMEOUT_MIN = 8'd2;

    // a tap write is checked against the other tap's present value
    logic pre_ok, post_ok;
    assign pre_ok  = wdata <= 8'd15 && ({4'd0, wdata} + {7'd0, post}) <= 12'(SUM_MAX);
    assign post_ok = wdata <= 8'd31 && ({4'd0, wdata} + {8'd0, pre}) <= 12'(SUM_MAX);

    assign main = 6'd63 - 6'(pre) - 6'(post);
    assign count_read = addr == COUNT_LO;

    always_ff @(posedge clk) begin
        if (rst) begin
            run <= 1'b1;
            term_enable <= 1'b1;
            dcc_enable <= 1'b1;
            pre <= '0;
            post <= '0;
            interval <= 8'd2;
            timeout <= 8'd32;
            prbs_generate <= '0;
            prbs_check <= '0;
            count_clear <= 1'b0;
            tap_error <= 1'b0;
        end else begin
            count_clear <= write && addr == COUNT_LO;
            if (write) begin
                case (addr)
                    CTRL: {dcc_enable, term_enable, run} <= wdata[2:0];
                    PRE: begin
                        if (pre_ok) pre <= wdata[3:0];
                        else tap_error <= 1'b1;
                    end
                    POST: begin
                        if (post_ok) post <= wdata[4:0];
                        else tap_error <= 1'b1;
                    end
                    INTERVAL: interval <= wdata;
                    TIMEOUT: timeout <= wdata < TIMEOUT_MIN ? TIMEOUT_MIN : wdata;
                    PRBS: {prbs_check, prbs_generate} <= wdata[3:0];
                    ERROR: if (wdata[0]) tap_error <= 1'b0;
                    COUNT_LO: ;
                    default: tap_error <= 1'b1;
                endcase
            end
        end
    end

    // read-back, one cycle after the address
    always_ff @(posedge clk) begin
        if (rst) rdata <= '0;
        else begin
            case (addr)
                CTRL:     rdata <= {5'd0, dcc_enable, term_enable, run};
                PRE:      rdata <= {4'd0, pre};
                POST:     rdata <= {3'd0, post};
                MAIN:     rdata <= {2'd0, main};
                INTERVAL: rdata <= interval;
                TIMEOUT:  rdata <= timeout;
                PRBS:     rdata <= {4'd0, prbs_check, prbs_generate};
                ERROR:    rdata <= {7'd0, tap_error};
                STATUS:   rdata <= status;
                FLAGS:    rdata <= flags;
                TERM:     rdata <= {2'd0, term};
                RTERM_A:  rdata <= {1'b0, rterm_a};
                RTERM_B:  rdata <= {1'b0, rterm_b};
                DCC:      rdata <= dcc;
                DCC_A:    rdata <= dcc_a;
                DCC_B:    rdata <= dcc_b;
                COUNT_LO: rdata <= errors_low;
                COUNT_HI: rdata <= errors_high;
                default:  rdata <= '0;
            endcase
        end
    end

endmodule
