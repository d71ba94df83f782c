limner-rc calibration transient, then AC at the found code
* ----------------------------------------------------------------------------
* cal.sp : start-up calibration and calibrated filter response
* ----------------------------------------------------------------------------
*
* The run starts from a settled operating point with en high and rst_n low.
* rst_n and cal_en rise together at t_go, the search runs, and the code read
* at the end is held through code_ovr for the AC run of the same instance.

.include ../cells/lrc_search_rtl.sp
.include top_fixture.sp

* ngspice drops trtol to 1 whenever XSPICE devices are present. The search
* runs as RTL here, with no kit flop whose edge a long step could lose, so
* the default is restored.
.option xtrtol=7

* KLU lost the operating point of some mismatch samples at ss_cold, where
* the default solver, with its stronger pivoting, converges in gmin stepping.
.option sparse

.include cal_run.sp

.end
