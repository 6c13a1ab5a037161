// Start-up and calibration sequencer
`timescale 1ns/1ps

module canlume_sequencer #(
    parameter int BIAS_WAIT = 64,
    parameter int SEARCH_SETTLE = 8,
    parameter int SEARCH_COUNT = 64,
    parameter int LOCK_WAIT_LIMIT = 400,
    parameter int PD_WAIT = 4,
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic [1:0]             mode,
    input  logic [1:0]             rate,
    input  logic                   start,
    input  logic                   restart,
    input  logic                   out_enable,
    input  logic                   override_enable,
    input  logic [4:0]             override_band,
    input  logic [COUNT_WIDTH-1:0] fb_total,
    input  logic                   hi,
    input  logic                   lo,
    input  logic                   locked,
    input  logic                   loss,
    input  logic                   step_up,
    input  logic                   step_down,
    output logic                   pd,
    output logic                   settle,
    output logic                   preset,
    output logic                   enable,
    output logic                   gate_enable,
    output logic                   core_rst_n,
    output logic                   clock_good,
    output logic [1:0]             ratio,
    output logic [4:0]             band,
    output logic                   cal_failed,
    output logic                   lock_active,
    output logic                   track_active,
    output logic                   calibrating,
    output logic                   loss_event
);

    typedef enum logic [3:0] {
        S_BIAS,
        S_SETTLE,
        S_COUNT,
        S_FINAL_SETTLE,
        S_FINAL_COUNT,
        S_LOCK_WAIT,
        S_OPEN,
        S_GOOD,
        S_CLOSE,
        S_STOP,
        S_PD_WAIT,
        S_POWER_DOWN,
        S_FAILED
    } state_t;

    localparam logic [1:0] MODE_HOLD = 2'd1;
    localparam logic [1:0] MODE_TRACK = 2'd2;
    localparam logic [1:0] MODE_POWER_DOWN = 2'd3;
    localparam int TIMER_WIDTH = 16;
    localparam int CLOSE_CYCLES = 2;
    localparam int OPEN_CYCLES = 2;

    state_t                   state;
    state_t                   close_target;
    logic [TIMER_WIDTH-1:0]   timer;
    logic [2:0]               bit_index;
    logic [COUNT_WIDTH-1:0]   window_start;
    logic [COUNT_WIDTH-1:0]   window_count;
    logic [4:0]               known_code;
    logic [COUNT_WIDTH-1:0]   known_count;
    logic                     power_down_request;
    logic                     rate_change;
    logic                     gate_open_state;
    logic                     calibration_state;
    logic                     loop_state;
    logic [COUNT_WIDTH:0]     known_error;
    logic [COUNT_WIDTH:0]     window_error;
    logic [4:0]               kept_code;

    assign window_count = fb_total - window_start;
    assign power_down_request = mode == MODE_POWER_DOWN;
    assign rate_change = rate != ratio;
    assign gate_open_state = state == S_OPEN || state == S_GOOD;
    assign calibration_state = state == S_SETTLE || state == S_COUNT || state == S_FINAL_SETTLE
        || state == S_FINAL_COUNT || state == S_LOCK_WAIT || state == S_FAILED;
    assign loop_state = state == S_LOCK_WAIT || gate_open_state || state == S_CLOSE;

    // Distance of each count from the target
    function automatic logic [COUNT_WIDTH:0] distance(input logic [COUNT_WIDTH-1:0] count);
        if (count > COUNT_WIDTH'(SEARCH_COUNT))
            return {1'b0, count} - (COUNT_WIDTH + 1)'(SEARCH_COUNT);
        else
            return (COUNT_WIDTH + 1)'(SEARCH_COUNT) - {1'b0, count};
    endfunction

    assign known_error = distance(known_count);
    assign window_error = distance(window_count);
    assign kept_code = window_error < known_error ? band : known_code;

    // Step through the sequence
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_BIAS;
            close_target <= S_BIAS;
            timer <= '0;
            bit_index <= 3'd4;
            window_start <= '0;
            known_code <= 5'd16;
            known_count <= '0;
            ratio <= 2'd3;
            band <= 5'd16;
            calibrating <= 1'b0;
            loss_event <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            calibrating <= 1'b0;
            loss_event <= 1'b0;

            if (power_down_request && gate_open_state) begin
                state <= S_CLOSE;
                close_target <= S_PD_WAIT;
                timer <= '0;
            end else if (power_down_request && state != S_CLOSE && state != S_PD_WAIT && state != S_POWER_DOWN) begin
                state <= S_PD_WAIT;
                timer <= '0;
            end else if (!start && gate_open_state) begin
                state <= S_CLOSE;
                close_target <= S_STOP;
                timer <= '0;
            end else if (!start && calibration_state) begin
                state <= S_STOP;
            end else if (rate_change && gate_open_state) begin
                state <= S_CLOSE;
                close_target <= S_SETTLE;
                timer <= '0;
            end else if (rate_change && calibration_state) begin
                begin_calibration();
            end else if (loss && gate_open_state) begin
                state <= S_CLOSE;
                close_target <= state_t'(mode == MODE_HOLD ? S_LOCK_WAIT : S_SETTLE);
                timer <= '0;
                loss_event <= 1'b1;
            end else begin
                case (state)
                    S_BIAS: begin
                        ratio <= rate;
                        if (timer == TIMER_WIDTH'(BIAS_WAIT - 1)) begin
                            if (start)
                                begin_calibration();
                            else
                                state <= S_STOP;
                        end
                    end

                    S_SETTLE: begin
                        if (timer == TIMER_WIDTH'(SEARCH_SETTLE - 1)) begin
                            state <= S_COUNT;
                            timer <= '0;
                            window_start <= fb_total;
                        end
                    end

                    S_COUNT: begin
                        if (timer == TIMER_WIDTH'(SEARCH_COUNT - 1))
                            judge_bit();
                    end

                    S_FINAL_SETTLE: begin
                        if (timer == TIMER_WIDTH'(SEARCH_SETTLE - 1)) begin
                            state <= S_FINAL_COUNT;
                            timer <= '0;
                            window_start <= fb_total;
                        end
                    end

                    S_FINAL_COUNT: begin
                        if (timer == TIMER_WIDTH'(SEARCH_COUNT - 1))
                            keep_code(kept_code);
                    end

                    // Open on lock, or fail
                    // Every wait needs hi and lo clear too, because a band out of reach can count lock at a rail.
                    S_LOCK_WAIT: begin
                        if (locked && !hi && !lo) begin
                            state <= S_OPEN;
                            timer <= '0;
                        end else if (timer == TIMER_WIDTH'(LOCK_WAIT_LIMIT - 1)) begin
                            state <= S_FAILED;
                        end
                    end

                    S_OPEN: begin
                        if (timer == TIMER_WIDTH'(OPEN_CYCLES - 1))
                            state <= S_GOOD;
                    end

                    S_GOOD: begin
                        if (mode == MODE_TRACK && step_up && band != 5'd31)
                            band <= band + 1'b1;
                        else if (mode == MODE_TRACK && step_down && band != 5'd0)
                            band <= band - 1'b1;
                    end

                    S_CLOSE: begin
                        if (timer == TIMER_WIDTH'(CLOSE_CYCLES - 1)) begin
                            if (close_target == S_LOCK_WAIT && !rate_change) begin
                                state <= S_LOCK_WAIT;
                                timer <= '0;
                            end else if (close_target == S_PD_WAIT || close_target == S_STOP) begin
                                state <= close_target;
                                timer <= '0;
                            end else begin
                                begin_calibration();
                            end
                        end
                    end

                    S_STOP: begin
                        if (start)
                            begin_calibration();
                    end

                    S_PD_WAIT: begin
                        if (!power_down_request) begin
                            state <= S_BIAS;
                            timer <= '0;
                        end else if (timer == TIMER_WIDTH'(PD_WAIT - 1)) begin
                            state <= S_POWER_DOWN;
                        end
                    end

                    S_POWER_DOWN: begin
                        if (!power_down_request) begin
                            state <= S_BIAS;
                            timer <= '0;
                        end
                    end

                    S_FAILED: begin
                        if (restart)
                            begin_calibration();
                    end

                    default: begin
                        state <= S_BIAS;
                        timer <= '0;
                    end
                endcase
            end
        end
    end

    // Start a search, or go straight to lock with the override code
    task automatic begin_calibration();
        ratio <= rate;
        timer <= '0;
        calibrating <= 1'b1;
        if (override_enable) begin
            band <= override_band;
            state <= S_LOCK_WAIT;
        end else begin
            band <= 5'd16;
            bit_index <= 3'd4;
            state <= S_SETTLE;
        end
    endtask

    // Keep or clear the bit under test
    // A higher code runs the ring faster, so a count above target clears the bit.
    task automatic judge_bit();
        logic [4:0] code;
        code = band;
        if (window_count > COUNT_WIDTH'(SEARCH_COUNT))
            code[bit_index] = 1'b0;
        timer <= '0;
        if (bit_index != 3'd0) begin
            code[bit_index - 1'b1] = 1'b1;
            bit_index <= bit_index - 1'b1;
            band <= code;
            state <= S_SETTLE;
        end else if (code != band) begin
            known_code <= band;
            known_count <= window_count;
            band <= code;
            state <= S_FINAL_SETTLE;
        end else if (band != 5'd31) begin
            known_code <= band;
            known_count <= window_count;
            band <= band + 1'b1;
            state <= S_FINAL_SETTLE;
        end else begin
            keep_code(band);
        end
    endtask

    // Release preset on the kept code
    task automatic keep_code(input logic [4:0] code);
        band <= code;
        state <= S_LOCK_WAIT;
        timer <= '0;
    endtask

    // Register the pins
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b0;
            settle <= 1'b1;
            preset <= 1'b1;
            gate_enable <= 1'b0;
            core_rst_n <= 1'b0;
            clock_good <= 1'b0;
            cal_failed <= 1'b0;
        end else begin
            pd <= state == S_POWER_DOWN;
            settle <= state == S_BIAS || state == S_PD_WAIT || state == S_POWER_DOWN;
            preset <= !loop_state;
            gate_enable <= state == S_GOOD && out_enable;
            core_rst_n <= gate_open_state || state == S_CLOSE;
            clock_good <= state == S_GOOD && out_enable && gate_enable;
            cal_failed <= state == S_FAILED;
        end
    end

    // Enable the PFD on the falling reference edge after preset has fallen
    // An enable raised just after a rising edge lets an fb edge that follows that edge reach the PFD, which then
    // compares it with the next reference edge and pumps the wrong way for most of a period. Raised half a period
    // from the lock point, the PFD pairs fb with its nearest reference edge. Gating it with the registered preset
    // keeps every pump pulse off while the vmid follower still holds vctrl, so the release order is preset, half a
    // period, then the first comparison, and enable falls half a period before preset rises again.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            enable <= 1'b0;
        else
            enable <= loop_state && !preset;
    end

    assign lock_active = state == S_LOCK_WAIT || gate_open_state;
    assign track_active = state == S_GOOD && mode == MODE_TRACK;

endmodule
