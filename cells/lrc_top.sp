* ----------------------------------------------------------------------------
* lrc_top.sp : limner-rc filter with its start-up calibration
* ----------------------------------------------------------------------------
*
* The search logic lrc_search has two views, and the deck includes one of
* them: the kit-cell netlist build/lrc_search.sp or the RTL through d_cosim,
* cells/lrc_search_rtl.sp. Both are built by `make`.

.include lrc_filter.sp
.include lrc_bias.sp
.include lrc_replica.sp
.include lrc_comparator.sp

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
xcmp     vcap vth strobe vi_en cmp vdd vss lrc_comparator

* ----------------------------------------------------------------------------
* Logic boundary
* ----------------------------------------------------------------------------
* Every pin of the search is driven by a kit cell and every output is
* buffered by one, in both views. rep_rst and strobe leave through equal
* buffers, because the charge window is the time between them.
xbclk    clk      vss vss vdd vdd clk_buf  sky130_fd_sc_hd__clkbuf_4   $ 23 flops in the kit-cell view
xbrst    rst_n    vss vss vdd vdd rst_buf  sky130_fd_sc_hd__buf_2      $ 27 reset pins
xben     en       vss vss vdd vdd en_buf   sky130_fd_sc_hd__buf_1
xbcal    cal_en   vss vss vdd vdd cal_buf  sky130_fd_sc_hd__buf_1
xbcmp    cmp      vss vss vdd vdd cmp_buf  sky130_fd_sc_hd__buf_1
xsearch  clk_buf rst_buf en_buf cal_buf cmp_buf lt3 lt2 lt1 lt0 lrst lstb lvi
+        lf3 lf2 lf1 lf0 ldone vdd vss lrc_search
xbt3     lt3      vss vss vdd vdd trial3   sky130_fd_sc_hd__buf_2      $ replica unit switch gates
xbt2     lt2      vss vss vdd vdd trial2   sky130_fd_sc_hd__buf_2
xbt1     lt1      vss vss vdd vdd trial1   sky130_fd_sc_hd__buf_2
xbt0     lt0      vss vss vdd vdd trial0   sky130_fd_sc_hd__buf_2
xbrep    lrst     vss vss vdd vdd rep_rst  sky130_fd_sc_hd__buf_2      $ 32 um reset switch gate
xbstb    lstb     vss vss vdd vdd strobe   sky130_fd_sc_hd__buf_2      $ matched to xbrep
xbvi     lvi      vss vss vdd vdd vi_en    sky130_fd_sc_hd__buf_1
xbdone   ldone    vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1

* code override
xmux3    lf3 code_in3 code_ovr vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_2   $ ten bank buffers and 60 fF of line
xmux2    lf2 code_in2 code_ovr vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_2
xmux1    lf1 code_in1 code_ovr vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_2
xmux0    lf0 code_in0 code_ovr vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_2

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
