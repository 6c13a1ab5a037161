// Lock detector
`timescale 1ns/1ps

module canlume_lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int TRACK_HOLDOFF = 256,
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   active,
    input  logic                   late,
    input  logic                   early,
    input  logic [COUNT_WIDTH-1:0] fb_total,
    input  logic                   band_step,
    output logic                   locked,
    output logic                   loss,
    output logic                   holdoff
);

    localparam int SLIP_WINDOW = 32;
    localparam int LOCK_WIDTH = $clog2(LOCK_CYCLES + 1);
    localparam int HOLDOFF_WIDTH = $clog2(TRACK_HOLDOFF + 1);

    logic [COUNT_WIDTH-1:0]   fb_last;
    logic [COUNT_WIDTH-1:0]   window_start;
    logic [COUNT_WIDTH-1:0]   fb_step;
    logic [COUNT_WIDTH-1:0]   window_count;
    logic [4:0]               window_cycles;
    logic [5:0]               phase_run;
    logic [LOCK_WIDTH-1:0]    good_run;
    logic [HOLDOFF_WIDTH-1:0] holdoff_left;
    logic                     phase_error;

    assign fb_step = fb_total - fb_last;
    assign window_count = fb_total - window_start;
    assign phase_error = late | early;
    assign holdoff = holdoff_left != '0;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            fb_last <= '0;
        else
            fb_last <= fb_total;
    end

    // Hold the phase test off after a tracker step
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            holdoff_left <= '0;
        else if (band_step)
            holdoff_left <= HOLDOFF_WIDTH'(TRACK_HOLDOFF);
        else if (holdoff)
            holdoff_left <= holdoff_left - 1'b1;
    end

    // Acquire lock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= '0;
            locked <= 1'b0;
        end else if (!active || loss) begin
            good_run <= '0;
            locked <= 1'b0;
        end else if (!locked) begin
            if (phase_error || fb_step != COUNT_WIDTH'(1)) begin
                good_run <= '0;
            end else begin
                good_run <= good_run + 1'b1;
                if (good_run == LOCK_WIDTH'(LOCK_CYCLES - 1))
                    locked <= 1'b1;
            end
        end
    end

    // Watch for cycle slips and lasting phase errors
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window_start <= '0;
            window_cycles <= '0;
            phase_run <= '0;
            loss <= 1'b0;
        end else if (!locked || loss) begin
            window_start <= fb_total;
            window_cycles <= '0;
            phase_run <= '0;
            loss <= 1'b0;
        end else begin
            window_cycles <= window_cycles + 1'b1;
            if (window_cycles == 5'(SLIP_WINDOW - 1)) begin
                window_start <= fb_total;
                if (window_count != COUNT_WIDTH'(SLIP_WINDOW))
                    loss <= 1'b1;
            end

            if (!phase_error || holdoff)
                phase_run <= '0;
            else
                phase_run <= phase_run + 1'b1;
            if (phase_error && !holdoff && phase_run == 6'(SLIP_WINDOW - 1))
                loss <= 1'b1;
        end
    end

endmodule
