`timescale 1ps/1ps
// Standby entry and wake of vielock_ctrl from lock, printing every output that the core sees.
module vielock_standby_tb;

  `include "vielock_core.svh"

  localparam int LOCK_LIMIT = 4000;   // clk_ref8 cycles, about 51 us
  localparam int STANDBY_CYCLES = 16;
  localparam int WAKE_RECORD = 64;

  int band_code = 8, bank_code = 8, tail_units = 3;
  int waited;
  logic [23:0] outputs, previous;

  assign outputs = {band, ilfd_bank, ilfd_tail, icp, vco_en, ilfd_en, buf_en, div_en, count_en,
                    cp_en, vctrl_preset, lock_clr};

  task automatic print_levels(input string label);
    $display("%s band = %0d", label, band);
    $display("%s ilfd_bank = %0d", label, ilfd_bank);
    $display("%s ilfd_tail = %0d", label, ilfd_tail);
    $display("%s icp = %0d", label, icp);
    $display("%s vco_en = %0d", label, vco_en);
    $display("%s ilfd_en = %0d", label, ilfd_en);
    $display("%s buf_en = %0d", label, buf_en);
    $display("%s div_en = %0d", label, div_en);
    $display("%s count_en = %0d", label, count_en);
    $display("%s cp_en = %0d", label, cp_en);
    $display("%s vctrl_preset = %0d", label, vctrl_preset);
  endtask

  // Each change of an output, by the clk_ref8 edge that made it
  task automatic print_change(input string name, input int value, input int old_value, input int cycle);
    if (value != old_value)
      $display("wake %s = %0d at %0d", name, value, cycle);
  endtask

  task automatic print_changes(input int cycle);
    print_change("band", band, previous[23:20], cycle);
    print_change("ilfd_bank", ilfd_bank, previous[19:16], cycle);
    print_change("ilfd_tail", ilfd_tail, previous[15:10], cycle);
    print_change("icp", icp, previous[9:8], cycle);
    print_change("vco_en", vco_en, previous[7], cycle);
    print_change("ilfd_en", ilfd_en, previous[6], cycle);
    print_change("buf_en", buf_en, previous[5], cycle);
    print_change("div_en", div_en, previous[4], cycle);
    print_change("count_en", count_en, previous[3], cycle);
    print_change("cp_en", cp_en, previous[2], cycle);
    print_change("vctrl_preset", vctrl_preset, previous[1], cycle);
  endtask

  initial begin
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("bank=%d", bank_code));
    void'($value$plusargs("tail=%d", tail_units));

    // The core's curves put the codes given on 15 GHz at 0.6 V, so that they lock.
    plant.vco_top = 15.0e9 * (1.0 + plant.band_step * band_code);
    plant.ilfd_top = 5.0e9 * (1.0 + plant.ilfd_step * bank_code);

    // RESET AND MANUAL CODES
    #50000;
    @(negedge clk_ref8);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref8);
    write_register(4'd1, 8'(band_code));
    write_register(4'd2, {1'b0, 3'(tail_units), 4'(bank_code)});
    write_register(4'd0, 8'h1D);

    // LOCK
    waited = 0;
    while (!locked && waited < LOCK_LIMIT) begin
      @(posedge clk_ref8);
      waited++;
    end
    if (!locked) begin
      $display("ABORT: no lock after %0d cycles", LOCK_LIMIT);
      $finish;
    end
    $display("locked after %0d cycles", waited);
    repeat (8) @(posedge clk_ref8);
    print_levels("locked");

    // STANDBY
    @(negedge clk_ref8);
    standby = 1'b1;
    repeat (STANDBY_CYCLES) @(posedge clk_ref8);
    #1000;
    if ($isunknown(outputs)) begin
      $display("ABORT: unknown output in standby: %b", outputs);
      $finish;
    end
    $display("standby state = %0d", dut.state);
    print_levels("standby");
    $display("standby lock_clr_high = %0d", lock_clr);
    @(negedge clk_ref8);
    #1000;
    $display("standby lock_clr_low = %0d", lock_clr);

    // WAKE
    // Cycle 0 is the first clk_ref8 edge after the standby pin falls.
    @(negedge clk_ref8);
    standby = 1'b0;
    previous = outputs;
    for (int cycle = 0; cycle < WAKE_RECORD; cycle++) begin
      @(posedge clk_ref8);
      #1;
      if ($isunknown(outputs)) begin
        $display("ABORT: unknown output in the wake: %b", outputs);
        $finish;
      end
      print_changes(cycle);
      previous = outputs;
    end

    waited = 0;
    while (!locked && waited < LOCK_LIMIT) begin
      @(posedge clk_ref8);
      waited++;
    end
    $display("relocked = %0d", locked);
    $finish;
  end

endmodule
