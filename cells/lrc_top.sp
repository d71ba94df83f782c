* ----------------------------------------------------------------------------
* lrc_top.sp : limner-rc filter with its start-up calibration
* ----------------------------------------------------------------------------
*
* The search logic is synthesised from rtl/lrc_cal.sv into build/lrc_cal.sp by
* `make logic-spice`, so that file must exist before any deck reads this one.

.include lrc_filter.sp
.include lrc_bias.sp
.include lrc_replica.sp
.include lrc_comparator.sp
.include ../build/lrc_cal.sp

.subckt lrc_top vdd vss inp inn outp outn vcm en clk rst_n cal_en code_ovr
+ code_in3 code_in2 code_in1 code_in0 cal_done code3 code2 code1 code0

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xfilter  inp inn outp outn vcm code3 code2 code1 code0 ib1 ib2 ib3 vdd vss lrc_filter

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias    en ib1 ib2 ib3 ibvi vdd vss lrc_bias

* ----------------------------------------------------------------------------
* Calibration
* ----------------------------------------------------------------------------
xreplica vi_en rep_rst trial3 trial2 trial1 trial0 vcap vth ibvi vdd vss lrc_replica
xcmp     vcap vth strobe cmp vdd vss lrc_comparator
* The clock pin drives one buffer, which drives the 23 flops with sharp edges
xclkbuf  clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4
xcal     clk_buf rst_n en cal_en code_ovr code_in3 code_in2 code_in1 code_in0 cmp
+        trial3 trial2 trial1 trial0 rep_rst strobe vi_en code3 code2 code1 code0 cal_done
+        vdd vss lrc_cal

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Code lines run past three integrators and two coupling banks
cw_code3  code3  vss  60f
cw_code2  code2  vss  60f
cw_code1  code1  vss  60f
cw_code0  code0  vss  60f
* Bias lines to the integrators and the replica
cw_ib1    ib1    vss  40f
cw_ib2    ib2    vss  40f
cw_ib3    ib3    vss  40f
cw_ibvi   ibvi   vss  20f
* Logic to replica and comparator
cw_trial3 trial3 vss  15f
cw_trial2 trial2 vss  15f
cw_trial1 trial1 vss  15f
cw_trial0 trial0 vss  15f
cw_rst    rep_rst vss 15f
cw_strobe strobe vss  15f
cw_vien   vi_en  vss  15f
cw_cmp    cmp    vss  10f
* Clock tree of 23 flops
cw_clk    clk_buf vss  30f

.ends lrc_top
