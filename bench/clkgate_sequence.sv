// Clock gate pin sequences
`timescale 1ns/1ps

module clkgate_sequence;

    localparam real REF_HALF = 10.0;
    localparam real FB_LAG = 1.0;
    localparam real RECORD_NS = 400.0;

    logic ref_clk = 1'b0;
    logic ref_run = 1'b1;
    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic pd, settle, preset, enable, gate_enable, core_rst_n, clock_good;
    logic [1:0] ratio;
    logic [4:0] band;
    string case_name = "";
    real case_start = 0.0;

    // Run the product parameters on the registers' reset values of start, out_enable and rate
    canlume_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .fb(fb),
        .late(1'b0),
        .early(1'b0),
        .hi(1'b0),
        .lo(1'b0),
        .psel(1'b0),
        .penable(1'b0),
        .pwrite(1'b0),
        .paddr(4'h0),
        .pwdata(32'h0),
        .prdata(),
        .pready(),
        .pslverr(),
        .pd(pd),
        .settle(settle),
        .preset(preset),
        .enable(enable),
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
        if (case_name != "" && $realtime - case_start <= RECORD_NS)
            $display("pins %s %0.3f pd=%b settle=%b gate_enable=%b core_rst_n=%b",
                     case_name, $realtime - case_start, pd, settle, gate_enable, core_rst_n);
    end

    // Print the pins as a case starts
    task automatic open_case(input string name);
        case_name = name;
        case_start = $realtime;
        $display("case %s at %0.3f", name, $realtime);
        $display("pins %s 0.000 pd=%b settle=%b gate_enable=%b core_rst_n=%b",
                 name, pd, settle, gate_enable, core_rst_n);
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
        // Release reset and reach clock good
        #(7 * REF_HALF + 3.0);
        rst_n = 1'b1;
        reach_good();

        // Drop rst_n a quarter cycle after a reference edge
        open_case("reset");
        rst_n = 1'b0;
        #(RECORD_NS);
        case_name = "";
        rst_n = 1'b1;
        reach_good();

        // Stop the reference low after a falling edge
        @(negedge ref_clk);
        ref_run = 1'b0;
        open_case("lost_reference");
        #(RECORD_NS);
        case_name = "";
        if (clock_good !== 1'b0)
            $display("FAIL clock good still high with the reference stopped");
        $display("done");
        $finish;
    end

endmodule
