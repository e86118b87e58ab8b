// DUT AND CORE
logic       rst_n = 1'b0;
logic       standby = 1'b0;
logic [3:0] cfg_addr = '0;
logic [7:0] cfg_wdata = '0;
logic       cfg_write = 1'b0;
logic [7:0] cfg_rdata;
logic       locked, peak_hi, phase_bad, clk_ref8;
logic [2:0] fbcount;
logic [3:0] band, ilfd_bank;
logic [5:0] ilfd_tail;
logic [1:0] icp;
logic       vco_en, ilfd_en, buf_en, div_en, count_en, cp_en, vctrl_preset, lock_clr;

vielock_ctrl dut (.*);

vielock_plant plant (
  .clk_ref8, .peak_hi, .phase_bad, .fbcount, .band, .ilfd_bank, .ilfd_tail,
  .vco_en, .ilfd_en, .buf_en, .div_en, .count_en, .cp_en, .vctrl_preset, .lock_clr
);

// REGISTER BUS
task automatic write_register(input logic [3:0] address, input logic [7:0] data);
  @(negedge clk_ref8);
  cfg_addr = address;
  cfg_wdata = data;
  cfg_write = 1'b1;
  @(negedge clk_ref8);
  cfg_write = 1'b0;
endtask
