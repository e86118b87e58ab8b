`timescale 1ps/1ps
// Reset test of vielock_ctrl: every output must be known from reset on.
module vielock_reset_tb;

  logic       clk_ref8 = 1'b0;
  logic       rst_n;
  logic       standby = 1'b0;
  logic [3:0] cfg_addr = '0;
  logic [7:0] cfg_wdata = '0;
  logic       cfg_write = 1'b0;
  logic       peak_hi = 1'b0;
  logic       phase_bad = 1'b0;
  logic [2:0] fbcount = '0;
  logic [7:0] cfg_rdata;
  logic       locked;
  logic [3:0] band, ilfd_bank;
  logic [5:0] ilfd_tail;
  logic [1:0] icp;
  logic       vco_en, ilfd_en, buf_en, div_en, count_en, cp_en, vctrl_preset, lock_clr;

  vielock_ctrl dut (.*);

  localparam int OUTPUT_BITS = 41;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;

  assign outputs = {cfg_rdata, locked, band, ilfd_bank, ilfd_tail, icp, vco_en, ilfd_en, buf_en,
                    div_en, count_en, cp_en, vctrl_preset, lock_clr};

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown[bit_index] = 1'b1;
  endtask

  always #6400 clk_ref8 = ~clk_ref8;

  // An edge-triggered flop sees no assertion in a reset that is low from time
  // zero, so rst_n starts unknown as at power-up and falls before any clock edge.
  initial begin
    #100 rst_n = 1'b0;

    // reset held with the clock stopped, then running
    #900;
    sample();
    repeat (4) begin
      @(negedge clk_ref8);
      sample();
    end

    // every read address after the release
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk_ref8);
      cfg_addr = cfg_addr + 4'd1;
      #100;
      sample();
    end

    // reset again while running
    rst_n = 1'b0;
    #1000;
    sample();
    @(negedge clk_ref8);
    sample();

    $display("samples = %0d", samples);
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (unknown[bit_index])
        $display("unknown output bit %0d", bit_index);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
