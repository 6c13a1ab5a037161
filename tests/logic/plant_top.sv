// Logic under the loop model
`timescale 1ns/1ps

module plant_top;
  localparam int EDGES = 8;

  logic ref_clk = 1'b0;
  logic ref_run = 1'b1;
  // Start rst_n unknown, so that the bench's first drive low is an edge and resets the logic at once
  logic rst_n;
  logic late = 1'b0, early = 1'b0, hi = 1'b0, lo = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [31:0] pwdata = 32'h0;
  wire [31:0] prdata;
  wire pready, pslverr;
  wire pd, settle, preset, enable, gate_enable, core_rst_n, clock_good;
  wire [1:0] ratio;
  wire [4:0] band;

  // Feedback edges of one cycle, in ps from the ref edge
  logic [3:0] fb_count = 4'd0;
  logic [16*EDGES-1:0] fb_times = '0;
  logic [15:0] fb_high = 16'd10000;
  logic fb_strobe = 1'b0;
  logic [EDGES-1:0] fb_pulse = '0;

  // Free-running feedback while the reference is stopped
  logic fb_free = 1'b0;
  logic fb_free_clk = 1'b0;
  real fb_free_half = 10.0;

  wire fb = (|fb_pulse) | fb_free_clk;

  // Reference at 50 MHz
  always #10 if (ref_run) ref_clk = ~ref_clk;

  always begin
    #(fb_free_half);
    fb_free_clk = fb_free ? ~fb_free_clk : 1'b0;
  end

  // Schedule each slot without blocking, so a pulse may run past the next strobe
  // Wait 1 ps first, because the plant's writes of one cycle do not land in one order.
  for (genvar slot = 0; slot < EDGES; slot++) begin : pulse_slot
    always @(fb_strobe) begin
      #0.001;
      if (slot < fb_count) begin
        fb_pulse[slot] <= #(fb_times[16*slot +: 16] / 1000.0) 1'b1;
        fb_pulse[slot] <= #((fb_times[16*slot +: 16] + fb_high) / 1000.0) 1'b0;
      end
    end
  end

  canlume_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb),
    .late(late), .early(early), .hi(hi), .lo(lo),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .pd(pd), .settle(settle), .preset(preset), .enable(enable),
    .gate_enable(gate_enable), .core_rst_n(core_rst_n),
    .ratio(ratio), .band(band), .clock_good(clock_good)
  );
endmodule
