// Feedback edge counter
`timescale 1ns/1ps

module canlume_fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] total
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_first;
    logic [WIDTH-1:0] gray_second;
    logic [WIDTH-1:0] decoded;

    // Count fb edges in Gray code
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Read on the falling reference edge, away from the lock point
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_first <= '0;
            gray_second <= '0;
        end else begin
            gray_first <= gray;
            gray_second <= gray_first;
        end
    end

    // Convert to binary
    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            decoded[i] = ^(gray_second >> i);
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            total <= '0;
        else
            total <= decoded;
    end

endmodule
