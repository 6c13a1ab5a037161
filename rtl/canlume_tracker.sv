// Band drift tracker
`timescale 1ns/1ps

module canlume_tracker #(
    parameter int TRACK_PERSIST = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       clear_limit,
    input  logic       hi,
    input  logic       lo,
    input  logic       holdoff,
    input  logic [4:0] band,
    output logic       step_up,
    output logic       step_down,
    output logic       at_limit
);

    localparam int WIDTH = $clog2(TRACK_PERSIST + 1);

    logic [WIDTH-1:0] hi_run;
    logic [WIDTH-1:0] lo_run;
    logic             hi_due;
    logic             lo_due;

    assign hi_due = hi && hi_run == WIDTH'(TRACK_PERSIST - 1);
    assign lo_due = lo && lo_run == WIDTH'(TRACK_PERSIST - 1);

    // Count how long each comparator stays set
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_run <= '0;
            lo_run <= '0;
        end else if (!active || holdoff || step_up || step_down || hi_due || lo_due) begin
            hi_run <= '0;
            lo_run <= '0;
        end else begin
            hi_run <= hi ? hi_run + 1'b1 : '0;
            lo_run <= lo ? lo_run + 1'b1 : '0;
        end
    end

    // Step the band so that Vctrl moves back towards vmid
    // A higher code runs the ring faster, so hi (Vctrl high) calls for a higher code.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step_up <= 1'b0;
            step_down <= 1'b0;
            at_limit <= 1'b0;
        end else begin
            step_up <= 1'b0;
            step_down <= 1'b0;
            if (clear_limit)
                at_limit <= 1'b0;
            if (active && !holdoff && !step_up && !step_down) begin
                if (hi_due) begin
                    if (band == 5'd31)
                        at_limit <= 1'b1;
                    else
                        step_up <= 1'b1;
                end else if (lo_due) begin
                    if (band == 5'd0)
                        at_limit <= 1'b1;
                    else
                        step_down <= 1'b1;
                end
            end
        end
    end

endmodule
