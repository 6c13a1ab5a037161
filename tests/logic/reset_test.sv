// Reset test of the canlume logic
`timescale 1ns/1ps

module reset_test;

    localparam int CYCLE_LIMIT = 4000;
    localparam logic [31:0] CTRL_RESET = 32'h0000_003c;
    localparam logic [31:0] STATUS_RESET = 32'h0000_0080;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb_free = 1'b0;
    logic        fb;
    logic        late = 1'b0;
    logic        early = 1'b0;
    logic        hi = 1'b0;
    logic        lo = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, pd, settle, preset, enable, gate_enable, core_rst_n, clock_good;
    logic [1:0]  ratio;
    logic [4:0]  band;

    integer target_band = 20;
    integer failures = 0;
    integer cases = 0;
    integer unknown_samples = 0;

    canlume_logic dut (.*);

    always #10 ref_clk = ~ref_clk;

    // Run the ring faster for higher codes, and on the reference once the PFD runs
    real half_period;
    always begin
        half_period = 10.0 / (1.0 + 0.04 * (int'(band) - target_band));
        if (half_period < 2.0)
            half_period = 2.0;
        #(half_period) fb_free = ~fb_free;
    end
    assign fb = enable ? ref_clk : fb_free;

    // Flag any unknown output on every reference edge
    // Sample 1 ns after each edge, clear of the clock-to-output updates.
    always @(ref_clk) begin
        #1;
        if ((^{prdata, pready, pslverr, pd, settle, preset, enable,
               gate_enable, core_rst_n, ratio, band, clock_good}) === 1'bx) begin
            unknown_samples = unknown_samples + 1;
            if (unknown_samples <= 10)
                $display("unknown output at %0t: prdata %h ratio %b band %b pins %b", $time, prdata, ratio, band, {pready, pslverr, pd, settle, preset, enable, gate_enable, core_rst_n, clock_good});
        end
    end

    task automatic apb_write(input logic [3:0] address, input logic [31:0] data);
        @(posedge ref_clk) #1;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge ref_clk) #1;
        penable = 1'b1;
        @(posedge ref_clk) #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = 4'h0;
    endtask

    task automatic check(input string label, input logic [31:0] seen, input logic [31:0] expected, inout integer errors);
        if (seen !== expected) begin
            $display("  %s is %h, expected %h", label, seen, expected);
            errors = errors + 1;
        end
    endtask

    task automatic check_reset_values(inout integer errors);
        paddr = 4'h0;
        #0.1;
        check("pd", pd, 0, errors);
        check("settle", settle, 1, errors);
        check("preset", preset, 1, errors);
        check("enable", enable, 0, errors);
        check("gate_enable", gate_enable, 0, errors);
        check("core_rst_n", core_rst_n, 0, errors);
        check("clock_good", clock_good, 0, errors);
        check("pready", pready, 1, errors);
        check("pslverr", pslverr, 0, errors);
        check("ratio", ratio, 3, errors);
        check("band", band, 16, errors);
        check("CTRL", prdata, CTRL_RESET, errors);
        paddr = 4'h4;
        #0.1;
        check("STATUS", prdata, STATUS_RESET, errors);
        paddr = 4'h8;
        #0.1;
        check("BAND", prdata, 32'h10, errors);
        paddr = 4'h0;
    endtask

    // Reach one state, reset there, and check the pins
    task automatic reset_in_state(input string name, input int state, input int stimulus);
        integer errors;
        integer cycles;
        errors = 0;
        cases = cases + 1;
        late = 1'b0;
        early = 1'b0;
        hi = 1'b0;
        lo = 1'b0;
        target_band = stimulus == 1 ? -10 : 20;
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #3 rst_n = 1'b1;

        if (stimulus == 1 || stimulus == 5)
            late = 1'b1;
        if (stimulus == 2 || stimulus == 3) begin
            wait (dut.u_sequencer.state == 7);
            if (stimulus == 2)
                apb_write(4'h0, 32'h0000_002c);
            else
                apb_write(4'h0, 32'h0000_003f);
        end
        if (stimulus == 4) begin
            wait (dut.u_sequencer.state == 7);
            late = 1'b1;
        end

        cycles = 0;
        while (dut.u_sequencer.state != state && cycles < CYCLE_LIMIT) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (dut.u_sequencer.state != state) begin
            $display("case %0d %s: state not reached in %0d cycles", cases, name, CYCLE_LIMIT);
            failures = failures + 1;
            return;
        end

        // Drop reset off the clock edge
        #3.7 rst_n = 1'b0;
        late = 1'b0;
        check_reset_values(errors);
        repeat (4) begin
            @(posedge ref_clk);
            #1 check_reset_values(errors);
        end
        check("state in reset", dut.u_sequencer.state, 0, errors);

        #2 rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        check("settle after release", settle, 1, errors);
        check("preset after release", preset, 1, errors);
        check("pd after release", pd, 0, errors);

        if (errors != 0)
            failures = failures + 1;
        $display("case %0d %s: reached after %0d cycles, %s", cases, name, cycles, errors == 0 ? "pass" : "FAIL");
    endtask

    initial begin
        rst_n = 1'b0;
        $display("reset test: rst_n low in each sequencer state");
        reset_in_state("bias wait", 0, 0);
        reset_in_state("search settle", 1, 0);
        reset_in_state("search count", 2, 0);
        reset_in_state("final settle", 3, 0);
        reset_in_state("final count", 4, 0);
        reset_in_state("lock wait", 5, 0);
        reset_in_state("gate open", 6, 0);
        reset_in_state("clock good", 7, 0);
        reset_in_state("gate close", 8, 4);
        reset_in_state("stopped", 9, 2);
        reset_in_state("power-down wait", 10, 3);
        reset_in_state("power-down", 11, 3);
        reset_in_state("calibration failed", 12, 1);
        reset_in_state("calibration failed mid-bank", 12, 5);
        if (unknown_samples != 0)
            failures = failures + 1;
        cases = cases + 1;
        $display("unknown output samples: %0d", unknown_samples);
        $display("reset_test failures %0d cases %0d", failures, cases);
        $finish;
    end

endmodule
