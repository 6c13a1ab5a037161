// Two-flop synchroniser
`timescale 1ns/1ps

module canlume_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] data_in,
    output logic [WIDTH-1:0] data_out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            data_out <= '0;
        end else begin
            first <= data_in;
            data_out <= first;
        end
    end

endmodule
