// Reset test: every output of sia_ctrl known during and after reset with unknown inputs
`timescale 1ps / 1ps

module sia_ctrl_reset_tb;

  localparam int CLK_HALF_PS = 2000;  // 250 MHz
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 500;  // 2 us, into the third search count

  // clk and rst_n must be known for a reset to mean anything, wen is held low because an unknown
  // write strobe would write unknown data, and addr is known because rdata is a plain read mux of
  // it (we step it through every register). cnt_clk, far and wdata stay unknown throughout.
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cnt_clk = 1'bx;
  logic       far = 1'bx;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'bx;
  logic       wen = 1'b0;

  logic [7:0] rdata;
  logic [5:0] band;
  logic [1:0] r;
  logic       park, inject, cp_en, preset, bias_en, lock, irq;

  sia_ctrl dut (
    .clk, .rst_n, .cnt_clk, .far, .addr, .wdata, .wen, .rdata, .band, .r,
    .park, .inject, .cp_en, .preset, .bias_en, .lock, .irq
  );

  always #(CLK_HALF_PS) clk = !clk;

  // outputs with an unknown bit at any check, bit k for names[k]
  localparam int OUTPUTS = 10;
  logic [OUTPUTS-1:0] unknown = '0;
  string names[OUTPUTS] = '{"rdata", "band", "r", "park", "inject", "cp_en", "preset", "bias_en",
                            "lock", "irq"};
  int checks = 0;

  task automatic check_outputs();
    unknown |= {$isunknown(irq), $isunknown(lock), $isunknown(bias_en), $isunknown(preset),
                $isunknown(cp_en), $isunknown(inject), $isunknown(park), $isunknown(r),
                $isunknown(band), $isunknown(rdata)};
    checks++;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_outputs();
      addr = (addr == 4'd3) ? 4'd0 : addr + 4'd1;
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge clk);
      check_outputs();
      addr = (addr == 4'd3) ? 4'd0 : addr + 4'd1;
    end
    for (int k = 0; k < OUTPUTS; k++)
      if (unknown[k]) $display("unknown output: %s", names[k]);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
