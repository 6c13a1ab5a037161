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

    // Limit less the synchroniser's delay
    // A counted reference edge reaches the compare on the third fb edge after it, so the idle count stops
    // three short and the flag rises within WATCHDOG_CYCLES fb cycles of the last reference edge itself.
    localparam int SYNC_CYCLES = 3;
    localparam int IDLE_LIMIT = WATCHDOG_CYCLES - SYNC_CYCLES;
    localparam int WIDTH = $clog2(IDLE_LIMIT + 1);
    localparam int REF_BITS = 4;

    logic [REF_BITS-1:0] ref_binary;
    logic [REF_BITS-1:0] ref_gray;
    logic [REF_BITS-1:0] gray_seen;
    logic [REF_BITS-1:0] gray_last;
    logic [WIDTH-1:0]    idle_cycles;

    // Count reference edges in Gray code on the falling edge
    // The falling edge lies half a cycle from the lock point, so fb samples the count clear of its change.
    // fb sees no change only after a multiple of 16 reference edges, which needs fb below 3.2 MHz, far under
    // the ring's range.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_binary <= '0;
            ref_gray <= '0;
        end else begin
            ref_binary <= ref_binary + 1'b1;
            ref_gray <= (ref_binary + 1'b1) ^ ((ref_binary + 1'b1) >> 1);
        end
    end

    canlume_sync #(
        .WIDTH(REF_BITS)
    ) u_count_sync (
        .clk(fb),
        .rst_n(fb_rst_n),
        .data_in(ref_gray),
        .data_out(gray_seen)
    );

    // Count fb cycles since the count last moved
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_last <= '0;
            idle_cycles <= '0;
            ref_lost <= 1'b0;
        end else begin
            gray_last <= gray_seen;
            if (gray_seen != gray_last) begin
                idle_cycles <= '0;
                ref_lost <= 1'b0;
            end else if (idle_cycles < WIDTH'(IDLE_LIMIT)) begin
                idle_cycles <= idle_cycles + 1'b1;
                if (idle_cycles == WIDTH'(IDLE_LIMIT - 1))
                    ref_lost <= 1'b1;
            end
        end
    end

endmodule
