// Loop deck logic
`timescale 1ns/1ps

module loop_logic #(
    parameter int BAND = 16,
    parameter int RATE = 3
) (
    input  logic [6:0]  pins,
    output logic [13:0] drives
);

    logic       ref_clk, rst_n, fb, late, early, hi, lo;
    logic       psel, penable;
    logic [3:0] cycle;
    logic [3:0] address;
    logic [31:0] data;
    logic       pd, settle, preset, enable, gate_enable, core_rst_n, clock_good;
    logic [1:0] ratio;
    logic [4:0] band;

    // Split the bridge vectors, first pin on the top bit
    assign {ref_clk, rst_n, fb, late, early, hi, lo} = pins;
    assign drives = {pd, settle, preset, enable, gate_enable, core_rst_n, ratio, band, clock_good};

    // Write the rate and then the band override once the register reset has cleared
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd0;
            psel <= 1'b0;
            penable <= 1'b0;
        end else begin
            if (cycle != 4'd15)
                cycle <= cycle + 1'b1;
            psel <= cycle >= 4'd3 && cycle <= 4'd6;
            penable <= cycle == 4'd4 || cycle == 4'd6;
        end
    end

    // Start, output enable and the rate in CTRL, then the override in BAND
    assign address = cycle <= 4'd5 ? 4'h0 : 4'h8;
    assign data = cycle <= 4'd5 ? 32'h0000_0030 | (32'(RATE) << 2) : 32'h0001_0000 | (32'(BAND) << 8);

    // Shorten the bias wait and the lock count to fit the deck
    canlume_logic #(
        .BIAS_WAIT(8),
        .LOCK_CYCLES(16)
    ) logic_core (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .fb(fb),
        .late(late),
        .early(early),
        .hi(hi),
        .lo(lo),
        .psel(psel),
        .penable(penable),
        .pwrite(1'b1),
        .paddr(address),
        .pwdata(data),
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

endmodule
