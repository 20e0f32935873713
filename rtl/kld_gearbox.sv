`timescale 1ns/1ps

module kld_gearbox (
    input  logic        clk125,
    input  logic        clk250,
    input  logic        rst,
    input  logic [15:0] word,
    output logic [7:0]  d
);

    // the 125 MHz toggle, seen from clk250, tells the shared edge from the mid-cycle one
    logic toggle, toggle_seen;
    logic [7:0] upper;

    always_ff @(posedge clk125) begin
        if (rst) toggle <= 1'b0;
        else toggle <= ~toggle;
    end

    always_ff @(posedge clk250) begin
        if (rst) begin
            toggle_seen <= 1'b0;
            upper <= '0;
            d <= '0;
        end else begin
            toggle_seen <= toggle;
            if (toggle == toggle_seen) begin
                d <= word[7:0];
                upper <= word[15:8];
            end else begin
                d <= upper;
            end
        end
    end

endmodule
