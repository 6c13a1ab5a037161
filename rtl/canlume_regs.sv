// APB registers
`timescale 1ns/1ps

module canlume_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic [1:0]  mode,
    output logic [1:0]  rate,
    output logic        start,
    output logic        restart,
    output logic        out_enable,
    output logic [4:0]  override_band,
    output logic        override_enable,
    input  logic        clock_good,
    input  logic        locked,
    input  logic        cal_failed,
    input  logic [4:0]  band,
    input  logic        loss_event,
    input  logic        at_limit,
    input  logic        ref_lost
);

    localparam logic [3:0] ADDR_CTRL = 4'h0;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_BAND = 4'h8;

    logic       write;
    logic [7:0] loss_count;
    logic       ref_lost_seen;

    assign write = psel && penable && pwrite;

    // Write CTRL and BAND
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= 2'd0;
            rate <= 2'd3;
            start <= 1'b1;
            out_enable <= 1'b1;
            override_band <= 5'd0;
            override_enable <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write && paddr == ADDR_CTRL) begin
                mode <= pwdata[1:0];
                rate <= pwdata[3:2];
                start <= pwdata[4];
                out_enable <= pwdata[5];
                restart <= pwdata[4];
            end
            if (write && paddr == ADDR_BAND) begin
                override_band <= pwdata[12:8];
                override_enable <= pwdata[16];
            end
        end
    end

    // Count losses of lock and keep the reference loss
    // The sequencer is held in reset while the reference is away, so the flag is kept here.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_count <= '0;
            ref_lost_seen <= 1'b0;
        end else begin
            if (loss_event && loss_count != 8'hff)
                loss_count <= loss_count + 1'b1;
            if (ref_lost)
                ref_lost_seen <= 1'b1;
        end
    end

    // Read back
    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CTRL: prdata[5:0] = {out_enable, start, rate, mode};
            ADDR_STATUS: begin
                prdata[0] = clock_good;
                prdata[1] = locked;
                prdata[2] = cal_failed;
                prdata[7:3] = band;
                prdata[15:8] = loss_count;
                prdata[16] = at_limit;
                prdata[17] = ref_lost_seen;
            end
            ADDR_BAND: begin
                prdata[4:0] = band;
                prdata[12:8] = override_band;
                prdata[16] = override_enable;
            end
            default: prdata = '0;
        endcase
    end

endmodule
