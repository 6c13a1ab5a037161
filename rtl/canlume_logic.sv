// Canlume PLL logic
`timescale 1ns/1ps

module canlume_logic #(
    parameter int BIAS_WAIT = 64,
    parameter int SEARCH_SETTLE = 8,
    parameter int SEARCH_COUNT = 64,
    parameter int LOCK_CYCLES = 64,
    parameter int LOCK_WAIT_LIMIT = 400,
    parameter int WATCHDOG_CYCLES = 8,
    parameter int TRACK_HOLDOFF = 256,
    parameter int TRACK_PERSIST = 16,
    parameter int PD_WAIT = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        late,
    input  logic        early,
    input  logic        hi,
    input  logic        lo,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        pd,
    output logic        settle,
    output logic        preset,
    output logic        enable,
    output logic        gate_enable,
    output logic        core_rst_n,
    output logic [1:0]  ratio,
    output logic [4:0]  band,
    output logic        clock_good
);

    localparam int COUNT_WIDTH = $clog2(3 * SEARCH_COUNT + 1) + 1;

    logic                   ref_rst_n;
    logic                   fb_rst_n;
    logic                   sequence_rst_n;
    logic                   ref_lost;
    logic                   ref_lost_sync;
    logic [COUNT_WIDTH-1:0] fb_total;
    logic                   late_sync;
    logic                   early_sync;
    logic                   hi_sync;
    logic                   lo_sync;
    logic [1:0]             mode;
    logic [1:0]             rate;
    logic                   start;
    logic                   restart;
    logic                   out_enable;
    logic [4:0]             override_band;
    logic                   override_enable;
    logic                   locked;
    logic                   loss;
    logic                   holdoff;
    logic                   step_up;
    logic                   step_down;
    logic                   at_limit;
    logic                   cal_failed;
    logic                   lock_active;
    logic                   track_active;
    logic                   calibrating;
    logic                   loss_event;

    assign pready = 1'b1;
    assign pslverr = 1'b0;

    // Resets for each clock
    canlume_reset_sync u_ref_reset (
        .clk(ref_clk),
        .rst_n(rst_n),
        .rst_n_out(ref_rst_n)
    );

    canlume_reset_sync u_fb_reset (
        .clk(fb),
        .rst_n(rst_n),
        .rst_n_out(fb_rst_n)
    );

    // Hold the sequence in reset while the reference is lost
    // The watchdog flag is a flop on fb, so it clears the ref-clocked state without a ref edge.
    canlume_reset_sync u_sequence_reset (
        .clk(ref_clk),
        .rst_n(rst_n && !ref_lost),
        .rst_n_out(sequence_rst_n)
    );

    canlume_watchdog #(
        .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
    ) u_watchdog (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .fb(fb),
        .fb_rst_n(fb_rst_n),
        .ref_lost(ref_lost)
    );

    // Synchronise the loop flags
    canlume_sync #(
        .WIDTH(5)
    ) u_input_sync (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .data_in({late, early, hi, lo, ref_lost}),
        .data_out({late_sync, early_sync, hi_sync, lo_sync, ref_lost_sync})
    );

    canlume_fb_counter #(
        .WIDTH(COUNT_WIDTH)
    ) u_fb_counter (
        .fb(fb),
        .fb_rst_n(fb_rst_n),
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .total(fb_total)
    );

    canlume_regs u_regs (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .mode(mode),
        .rate(rate),
        .start(start),
        .restart(restart),
        .out_enable(out_enable),
        .override_band(override_band),
        .override_enable(override_enable),
        .clock_good(clock_good),
        .locked(locked),
        .cal_failed(cal_failed),
        .band(band),
        .loss_event(loss_event),
        .at_limit(at_limit),
        .ref_lost(ref_lost_sync)
    );

    canlume_sequencer #(
        .BIAS_WAIT(BIAS_WAIT),
        .SEARCH_SETTLE(SEARCH_SETTLE),
        .SEARCH_COUNT(SEARCH_COUNT),
        .LOCK_WAIT_LIMIT(LOCK_WAIT_LIMIT),
        .PD_WAIT(PD_WAIT),
        .COUNT_WIDTH(COUNT_WIDTH)
    ) u_sequencer (
        .ref_clk(ref_clk),
        .rst_n(sequence_rst_n),
        .mode(mode),
        .rate(rate),
        .start(start),
        .restart(restart),
        .out_enable(out_enable),
        .override_enable(override_enable),
        .override_band(override_band),
        .fb_total(fb_total),
        .hi(hi_sync),
        .lo(lo_sync),
        .locked(locked),
        .loss(loss),
        .step_up(step_up),
        .step_down(step_down),
        .pd(pd),
        .settle(settle),
        .preset(preset),
        .enable(enable),
        .gate_enable(gate_enable),
        .core_rst_n(core_rst_n),
        .clock_good(clock_good),
        .ratio(ratio),
        .band(band),
        .cal_failed(cal_failed),
        .lock_active(lock_active),
        .track_active(track_active),
        .calibrating(calibrating),
        .loss_event(loss_event)
    );

    canlume_lock_detect #(
        .LOCK_CYCLES(LOCK_CYCLES),
        .TRACK_HOLDOFF(TRACK_HOLDOFF),
        .COUNT_WIDTH(COUNT_WIDTH)
    ) u_lock_detect (
        .ref_clk(ref_clk),
        .rst_n(sequence_rst_n),
        .active(lock_active),
        .late(late_sync),
        .early(early_sync),
        .fb_total(fb_total),
        .band_step(step_up || step_down),
        .locked(locked),
        .loss(loss),
        .holdoff(holdoff)
    );

    canlume_tracker #(
        .TRACK_PERSIST(TRACK_PERSIST)
    ) u_tracker (
        .ref_clk(ref_clk),
        .rst_n(sequence_rst_n),
        .active(track_active),
        .clear_limit(calibrating),
        .hi(hi_sync),
        .lo(lo_sync),
        .holdoff(holdoff),
        .band(band),
        .step_up(step_up),
        .step_down(step_down),
        .at_limit(at_limit)
    );

endmodule
