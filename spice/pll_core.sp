* vielock PLL core
* The logic drives the codes and enables from outside this level. fbcount2 is
* also clk_fb8. pll_ref and pll_rf are the two halves of the core, so that the
* loop's settling run can put a fitted oscillator model in place of pll_rf.

* REFERENCE SIDE
.subckt pll_ref ref_in fb vbg vctrl icp0 icp1 cp_en vco_en vctrl_preset lock_clr count_en
+ clk_ref8 fbcount0 fbcount1 fbcount2 phase_bad vdd vss
xrefbuf ref_in ref vdd vss refbuf
* The TSPC stage's output rises in about 106 ps against the reference
* buffer's 23 ps, and the PFD clocked later on it, which left about -58 ps of
* static error. A copy of the reference buffer squares the feedback, so both
* PFD inputs arrive through the same two stages.
xfbbuf fb fbsq vdd vss refbuf
xpre_ref ref vdd ref8_q0 ref8_q1 clk_ref8 vdd vss prescaler
xpre_fb fbsq count_en fbcount0 fbcount1 fbcount2 vdd vss prescaler
xpfd ref fbsq up upb dn dnb vdd vss pfd
xlockdet ref fbsq up dn lock_clr phase_bad vdd vss lockdet
* The pump's legs start with the tails, so that they have settled before cp_en.
xcp up upb dn dnb vcp vhold vbg icp0 icp1 cp_en vctrl_preset vco_en vdd vss cp
xlpf vcp vhold vctrl vss lpf

* estimated wire loads
cw_ref ref vss 4f
cw_fb fb vss 4f
cw_fbsq fbsq vss 4f
cw_up up vss 2f
cw_dn dn vss 2f
cw_vcp vcp vss 5f
.ends pll_ref

* OSCILLATOR, OUTPUT AND DIVIDERS
.subckt pll_rf vctrl fb clk_out_p clk_out_n band0 band1 band2 band3
+ ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3 ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5
+ vco_en ilfd_en buf_en div_en ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vbg clk_ref8 peak_hi
+ vdd vdd25 vss
xvco vco_p vco_n vctrl band0 band1 band2 band3 ib_vco ib_var ib_tune vco_en ilfd_en vdd25 vdd vss vco
xcoil_vco vco_p vco_n vdd25 vss coil l=0.45n q=10 f0=15g cox=5f
xbuf vco_p vco_n clk_out_p clk_out_n ib_buf buf_en vdd25 vdd vss buffer

xilfd vco_p vco_n div3_p div3_n ilfd_ct ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3
+ ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5 ib_ilfd vbg ilfd_en vdd vdd25 vss ilfd
xcoil_ilfd div3_p div3_n ilfd_ct vss coil l={ilfd_coil_l} q=10 f0=5g cox=10f
xpeakdet div3_p div3_n clk_ref8 peak_hi ib_pd vbg ilfd_en vdd vss peakdet

* The CML stages' bias comes on with the ILFD, and only the TSPC stage waits
* for div_en, which gates the chain's clock.
xdiv1 div3_p div3_n div6_p div6_n ib_div1 ilfd_en vdd vss cml_div2
xdiv2 div6_p div6_n div12_p div12_n ib_div2 ilfd_en vdd vss cml_div2
xc2c div12_p div12_n div12 ilfd_en vdd vss cml2cmos
xdiv24 div12 div_en fb fbb vdd vss tspc_div2

* estimated wire loads
cw_vco_p vco_p vss 6f
cw_vco_n vco_n vss 6f
cw_div3_p div3_p vss 5f
cw_div3_n div3_n vss 5f
cw_div6_p div6_p vss 3f
cw_div6_n div6_n vss 3f
cw_div12_p div12_p vss 3f
cw_div12_n div12_n vss 3f
.ends pll_rf

* CORE
.subckt pll_core ref_in clk_out_p clk_out_n vctrl
+ band0 band1 band2 band3 ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3
+ ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5
+ icp0 icp1 vco_en ilfd_en buf_en div_en count_en cp_en vctrl_preset lock_clr
+ clk_ref8 fbcount0 fbcount1 fbcount2 peak_hi phase_bad
+ vdd vdd25 vss
xbias vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd vss bias
xref ref_in fb vbg vctrl icp0 icp1 cp_en vco_en vctrl_preset lock_clr count_en
+ clk_ref8 fbcount0 fbcount1 fbcount2 phase_bad vdd vss pll_ref
xrf vctrl fb clk_out_p clk_out_n band0 band1 band2 band3
+ ilfd_bank0 ilfd_bank1 ilfd_bank2 ilfd_bank3 ilfd_tail0 ilfd_tail1 ilfd_tail2 ilfd_tail3 ilfd_tail4 ilfd_tail5
+ vco_en ilfd_en buf_en div_en ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vbg clk_ref8 peak_hi
+ vdd vdd25 vss pll_rf
.ends pll_core
