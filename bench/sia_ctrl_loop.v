// Loop bench: sia_ctrl behind one input and one output vector for ngspice's d_cosim

module sia_ctrl_loop (
  input  wire [11:0] in_bits,
  output wire [14:0] out_bits
);

  // d_cosim maps the first node of each list to the vector's top bit
  wire       clk       = in_bits[11];
  wire       rst_n     = in_bits[10];
  wire       cnt_clk   = in_bits[9];
  wire       far_in    = in_bits[8];
  wire [5:0] band_set  = in_bits[7:2];
  wire [1:0] ratio_set = in_bits[1:0];

  // The sequence starts by itself after reset, so CTRL with keep_vctrl and manual_band is held
  // on the port through the reset and the first clk edges out of it, and BAND is written while
  // the bias settles. The sequencer then parks, injects and closes the pump from the bench's own
  // preset voltage, with no mid-rail preset and no search.
  reg  [2:0] step_q;
  reg        wen;
  reg  [3:0] addr;
  reg  [7:0] wdata;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)              step_q <= 3'd0;
    else if (step_q != 3'd7) step_q <= step_q + 3'd1;

  always @* begin
    wen = 1'b0;
    addr = 4'd0;
    wdata = 8'd0;
    if (step_q <= 3'd2) begin
      wen = 1'b1;
      wdata = {2'b00, 1'b1, ratio_set, 1'b0, 1'b1, 1'b0};
    end else if (step_q == 3'd3) begin
      wen = 1'b1;
      addr = 4'd2;
      wdata = {2'b00, band_set};
    end
  end

  wire [7:0] rdata;
  wire [5:0] band;
  wire [1:0] r;
  wire       park, inject, cp_en, preset, bias_en, lock, irq;

  // Two settings differ from the product, so that the run sees the whole sequence: the bias
  // wait is three clk cycles (it settles within a few ns on the schematic, and three cover the
  // BAND write), and a lock block is 8 clk cycles, because the product's 64 would declare lock
  // about 280 ns after injection, well past the run.
  sia_ctrl #(.BIAS_WAIT(3), .LOCK_BLOCK(8)) ctrl (
    .clk(clk), .rst_n(rst_n), .cnt_clk(cnt_clk), .far(far_in),
    .addr(addr), .wdata(wdata), .wen(wen), .rdata(rdata),
    .band(band), .r(r), .park(park), .inject(inject), .cp_en(cp_en), .preset(preset),
    .bias_en(bias_en), .lock(lock), .irq(irq)
  );

  assign out_bits = {band, r, park, inject, cp_en, preset, bias_en, lock, irq};

  wire unused = ^rdata;

endmodule
