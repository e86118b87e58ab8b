* vielock top level
* The logic, vielock_ctrl, runs from clk_ref8 and drives every code and enable
* of the core. Its netlist comes from the SystemVerilog, which is not built
* yet, so this level is not simulated yet. The loop benches drive the core's
* codes and enables directly.

.subckt vielock ref_in clk_out_p clk_out_n rst_n standby clk_cfg
+ cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3
+ cfg_wdata0 cfg_wdata1 cfg_wdata2 cfg_wdata3 cfg_wdata4 cfg_wdata5 cfg_wdata6 cfg_wdata7
+ cfg_write
+ cfg_rdata0 cfg_rdata1 cfg_rdata2 cfg_rdata3 cfg_rdata4 cfg_rdata5 cfg_rdata6 cfg_rdata7
+ locked vdd vdd25 vss

xcore ref_in clk_out_p clk_out_n vctrl
+ band0 band1 band2 band3 ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3
+ ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5
+ icp0 icp1 vco_en ilfd_en buf_en div_en count_en cp_en vctrl_preset lock_clr
+ clk_cfg fbcount0 fbcount1 fbcount2 peak_hi phase_bad
+ vdd vdd25 vss pll_core

xctrl clk_cfg rst_n standby
+ cfg_addr0 cfg_addr1 cfg_addr2 cfg_addr3
+ cfg_wdata0 cfg_wdata1 cfg_wdata2 cfg_wdata3 cfg_wdata4 cfg_wdata5 cfg_wdata6 cfg_wdata7
+ cfg_write
+ cfg_rdata0 cfg_rdata1 cfg_rdata2 cfg_rdata3 cfg_rdata4 cfg_rdata5 cfg_rdata6 cfg_rdata7
+ locked peak_hi phase_bad fbcount0 fbcount1 fbcount2
+ band0 band1 band2 band3 ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3
+ ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5
+ icp0 icp1 vco_en ilfd_en buf_en div_en count_en cp_en vctrl_preset lock_clr
+ vdd vss vielock_ctrl
.ends vielock
