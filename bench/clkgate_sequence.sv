// Clock gate pin sequences
`timescale 1ns/1ps

module clkgate_sequence;

    localparam real REF_HALF = 10.0;
    localparam real FB_LAG = 1.0;
    localparam real RECORD_NS = 600.0;
    localparam real MOVE_LIMIT_NS = 100000.0;
    localparam logic [3:0] ADDR_CTRL = 4'h0;

    // CTRL values, the first being the reset value with mode 0, rate 3, start and out_enable
    localparam logic [31:0] CTRL_RUN = 32'h3c;
    localparam logic [31:0] CTRL_RATE_TWO = 32'h38;
    localparam logic [31:0] CTRL_NO_START = 32'h2c;
    localparam logic [31:0] CTRL_NO_OUTPUT = 32'h1c;
    localparam logic [31:0] CTRL_POWER_DOWN = 32'h3f;

    logic ref_clk = 1'b0;
    logic ref_run = 1'b1;
    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic late = 1'b0;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [3:0] paddr = 4'h0;
    logic [31:0] pwdata = 32'h0;
    logic pd, settle, preset, pfd_enable, gate_enable, core_rst_n, clock_good;
    logic [1:0] ratio;
    logic [4:0] band;
    string case_name = "";
    real case_start = 0.0;
    logic [3:0] case_levels = 4'b0;
    logic case_moved = 1'b0;

    // Run the product parameters, CTRL written over APB
    canlume_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .fb(fb),
        .late(late),
        .early(1'b0),
        .hi(1'b0),
        .lo(1'b0),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(),
        .pready(),
        .pslverr(),
        .pd(pd),
        .settle(settle),
        .preset(preset),
        .enable(pfd_enable),
        .gate_enable(gate_enable),
        .core_rst_n(core_rst_n),
        .ratio(ratio),
        .band(band),
        .clock_good(clock_good)
    );

    // Run the reference until it is stopped
    always begin
        #(REF_HALF);
        if (ref_run)
            ref_clk = !ref_clk;
    end

    // Run fb on in lock, also after the reference stops, as the ring does
    always begin
        #(FB_LAG);
        forever begin
            fb = 1'b1;
            #(REF_HALF);
            fb = 1'b0;
            #(REF_HALF);
        end
    end

    // Print every change of the gate's pins inside a case
    always @(pd, settle, gate_enable, core_rst_n) begin
        if (case_name != "") begin
            if ({pd, settle, gate_enable, core_rst_n} !== case_levels)
                case_moved = 1'b1;
            $display("pins %s %0.3f pd=%b settle=%b gate_enable=%b core_rst_n=%b",
                     case_name, $realtime - case_start, pd, settle, gate_enable, core_rst_n);
        end
    end

    // Print the pins as a case starts
    task automatic open_case(input string name, input string kind);
        case_name = name;
        case_start = $realtime;
        case_levels = {pd, settle, gate_enable, core_rst_n};
        case_moved = 1'b0;
        $display("case %s %s at %0.3f", name, kind, $realtime);
        $display("pins %s 0.000 pd=%b settle=%b gate_enable=%b core_rst_n=%b",
                 name, pd, settle, gate_enable, core_rst_n);
    endtask

    // Record until a while after the first pin change
    task automatic close_case();
        fork
            wait (case_moved === 1'b1);
            begin
                #(MOVE_LIMIT_NS);
                $display("FAIL no pin of the gate moved in the %s case", case_name);
                $finish;
            end
        join_any
        disable fork;
        #(RECORD_NS);
        $display("end %s at %0.3f", case_name, $realtime);
        case_name = "";
    endtask

    // Write CTRL over APB
    task automatic write_ctrl(input logic [31:0] value);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = ADDR_CTRL;
        pwdata = value;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // Wait for clock good and ten cycles more
    task automatic reach_good();
        fork
            wait (clock_good === 1'b1);
            begin
                #100000;
                $display("FAIL clock good did not rise within 100 us");
                $finish;
            end
        join_any
        disable fork;
        repeat (10) @(posedge ref_clk);
        #(REF_HALF / 2);
    endtask

    initial begin
        // Release reset and record the opening from the end of the bias wait
        #(7 * REF_HALF + 3.0);
        rst_n = 1'b1;
        fork
            @(negedge settle);
            begin
                #(MOVE_LIMIT_NS);
                $display("FAIL settle did not fall after the bias wait");
                $finish;
            end
        join_any
        disable fork;
        open_case("clock_good", "open");
        close_case();
        reach_good();

        // Drop rst_n a quarter cycle after a reference edge
        open_case("reset", "close");
        rst_n = 1'b0;
        close_case();
        rst_n = 1'b1;
        reach_good();

        // Hold late high until the lock detector calls a loss
        open_case("loss_of_lock", "close");
        late = 1'b1;
        close_case();
        late = 1'b0;
        reach_good();

        // Write a new rate
        open_case("rate_change", "close");
        write_ctrl(CTRL_RATE_TWO);
        close_case();
        write_ctrl(CTRL_RUN);
        reach_good();

        // Clear start
        open_case("start_cleared", "close");
        write_ctrl(CTRL_NO_START);
        close_case();
        write_ctrl(CTRL_RUN);
        reach_good();

        // Clear out_enable, then set it again
        open_case("output_disabled", "close");
        write_ctrl(CTRL_NO_OUTPUT);
        close_case();
        open_case("output_enabled", "open");
        write_ctrl(CTRL_RUN);
        close_case();
        reach_good();

        // Power down, then leave power-down
        open_case("power_down", "close");
        write_ctrl(CTRL_POWER_DOWN);
        close_case();
        write_ctrl(CTRL_RUN);
        reach_good();

        // Stop the reference low after a falling edge
        @(negedge ref_clk);
        ref_run = 1'b0;
        open_case("lost_reference", "close");
        close_case();
        if (clock_good !== 1'b0)
            $display("FAIL clock good still high with the reference stopped");
        $display("done");
        $finish;
    end

endmodule
