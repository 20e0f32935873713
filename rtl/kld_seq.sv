`timescale 1ns/1ps

module kld_seq (
    input  logic       clk,
    input  logic       rst,
    input  logic       run,
    input  logic       term_enable,
    input  logic       dcc_enable,
    input  logic [7:0] timeout,

    input  logic       done,
    input  logic       done_sel,
    input  logic       term_converged,
    input  logic       term_exhausted,
    input  logic       dcc_converged,
    input  logic       dcc_exhausted,

    output logic       term_start,
    output logic       dcc_start,
    output logic       term_request,
    output logic       dcc_request,
    output logic       traffic,
    output logic       flush,
    output logic [7:0] status
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        TERM    = 3'd1,
        DCC     = 3'd2,
        TRAFFIC = 3'd3
    } state_t;

    // loop results
    localparam logic [1:0] PENDING   = 2'd0;
    localparam logic [1:0] CONVERGED = 2'd1;
    localparam logic [1:0] EXHAUSTED = 2'd2;
    localparam logic [1:0] TIMED_OUT = 2'd3;

    state_t     state;
    logic [1:0] term_result, dcc_result;
    logic [10:0] decisions;
    logic       expired;

    // the time-out counts decisions of the loop in bring-up, eight a unit of the register
    assign expired = decisions >= {timeout, 3'b000};

    // loops restart at the edge that enters their state
    logic term_finished;
    assign term_finished = !term_enable || term_converged || term_exhausted || expired;
    assign term_start = run && state == IDLE && term_enable;
    assign dcc_start = run && dcc_enable && ((state == IDLE && !term_enable) || (state == TERM && term_finished));

    assign status = {dcc_result, term_result, 1'b0, state};
    assign traffic = state == TRAFFIC;
    assign flush = state == IDLE;
    assign term_request = term_enable && (state == TERM || state == TRAFFIC);
    assign dcc_request = dcc_enable && (state == DCC || state == TRAFFIC);

    always_ff @(posedge clk) begin
        if (rst) begin
            state <= IDLE;
            term_result <= PENDING;
            dcc_result <= PENDING;
            decisions <= '0;
        end else begin
            if (done && done_sel == (state == DCC) && decisions != '1) decisions <= decisions + 11'd1;

            if (!run) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        term_result <= PENDING;
                        dcc_result <= PENDING;
                        decisions <= '0;
                        if (term_enable) state <= TERM;
                        else if (dcc_enable) state <= DCC;
                        else state <= TRAFFIC;
                    end
                    TERM: begin
                        if (term_finished) begin
                            term_result <= term_converged ? CONVERGED : term_exhausted ? EXHAUSTED :
                                           term_enable ? TIMED_OUT : PENDING;
                            decisions <= '0;
                            if (dcc_enable) state <= DCC;
                            else state <= TRAFFIC;
                        end
                    end
                    DCC: begin
                        if (!dcc_enable || dcc_converged || dcc_exhausted || expired) begin
                            dcc_result <= dcc_converged ? CONVERGED : dcc_exhausted ? EXHAUSTED :
                                          dcc_enable ? TIMED_OUT : PENDING;
                            state <= TRAFFIC;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
