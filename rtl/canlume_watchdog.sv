// Reference watchdog
`timescale 1ns/1ps

module canlume_watchdog #(
    parameter int WATCHDOG_CYCLES = 8
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic ref_lost
);

    localparam int WIDTH = $clog2(WATCHDOG_CYCLES + 1);

    logic             ref_toggle;
    logic             toggle_seen;
    logic             toggle_last;
    logic [WIDTH-1:0] idle_cycles;

    // Toggle on every reference edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    canlume_sync u_toggle_sync (
        .clk(fb),
        .rst_n(fb_rst_n),
        .data_in(ref_toggle),
        .data_out(toggle_seen)
    );

    // Count fb cycles since the last toggle
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_last <= 1'b0;
            idle_cycles <= '0;
            ref_lost <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last) begin
                idle_cycles <= '0;
                ref_lost <= 1'b0;
            end else if (idle_cycles < WIDTH'(WATCHDOG_CYCLES)) begin
                idle_cycles <= idle_cycles + 1'b1;
                if (idle_cycles == WIDTH'(WATCHDOG_CYCLES - 1))
                    ref_lost <= 1'b1;
            end
        end
    end

endmodule
