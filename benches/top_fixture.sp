* ----------------------------------------------------------------------------
* top_fixture.sp : receiver around lrc_top for the whole-circuit benches
* ----------------------------------------------------------------------------
*
* The including deck includes one view of lrc_search first, chooses the
* matrix solver, and sets every parameter below.
*   t_go, t_clk, t_edge   release of rst_n and cal_en, clock period, edges
*   ramp, t_ramp, t_clk0  supply ramp (0 or 1), its length, clock start
*   t_vcm, t_vcmr         start and end of the vcm ramp
*   req                   cal_en raised with rst_n (1) or left low (0)
*   t_re                  a second request on cal_en (after the run if unused)
*   tone_a, tone_b        8 and 15 MHz tones, peak differential, or 0
*   clk_on, park          clock running, rst_n held low (each 0 or 1)
*   ovr, hold3 to hold0   held code through code_ovr (each 0 or 1)

.include ../cells/lrc_top.sp

* ngspice's dynamic gmin stepping starts with a gmin factor of 10 a step. The
* operating point of some mismatch samples at ss_cold, where the bias start-up
* and the three op-amps turn on together, failed at that pace and fell back
* to a transient. A factor of 2 follows them through.
.option gminfactor=2

* ----------------------------------------------------------------------------
* Supply and common mode
* ----------------------------------------------------------------------------
vdd     vdd    0      dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vcmsrc  vcms   0      dc {vdd*(1-ramp)/2} pwl(0 {vdd*(1-ramp)/2} {t_vcm+1p} {vdd*(1-ramp)/2} {t_vcm+t_vcmr} {vdd/2})
rcm     vcms   vcm    100
ccm     vcm    0      10p

* ----------------------------------------------------------------------------
* Mixer output, 1 kOhm each side
* ----------------------------------------------------------------------------
vinp    srcp   tonep  dc 0 ac 0.5 sin(0 {tone_a/2} 8meg)
vtonep  tonep  vcms   dc 0 sin(0 {tone_b/2} 15meg)
vinn    srcn   tonen  dc 0 ac 0.5 180 sin(0 {-tone_a/2} 8meg)
vtonen  tonen  vcms   dc 0 sin(0 {-tone_b/2} 15meg)
rsrcp   srcp   inp    1k
rsrcn   srcn   inn    1k

* ----------------------------------------------------------------------------
* Control from the receiver's logic
* ----------------------------------------------------------------------------
* ngspice solves a transient's operating point from the DC values, so rst_n
* and cal_en start low there. vdd and en carry their final level as DC value
* unless the supply ramps, which the AC run's own operating point also uses.
vclk    clks   0      pulse(0 {vdd*clk_on} {t_clk0+t_clk/2} {t_edge} {t_edge} {t_clk/2-t_edge} {t_clk})
rclk    clks   clk    200
ven     ens    0      dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} {t_go} {vdd*(1-ramp)} {t_go+t_edge} {vdd})
ren     ens    en     1k
vrst    rsts   0      dc 0 pwl(0 0 {t_go} 0 {t_go+t_edge} {vdd*(1-park)})
rrst    rsts   rst_n  1k
vcal    cals   0      dc 0 pwl(0 0 {t_go} 0 {t_go+t_edge} {vdd*req} {t_re} {vdd*req} {t_re+t_edge} 0
+                     {t_re+200n} 0 {t_re+200n+t_edge} {vdd})
rcal    cals   cal_en 1k
vovr    ovrs   0      dc {vdd*ovr}
rovr    ovrs   code_ovr 1k
vci3    ci3s   0      dc {vdd*hold3}
vci2    ci2s   0      dc {vdd*hold2}
vci1    ci1s   0      dc {vdd*hold1}
vci0    ci0s   0      dc {vdd*hold0}
rci3    ci3s   code_in3 1k
rci2    ci2s   code_in2 1k
rci1    ci1s   code_in1 1k
rci0    ci0s   code_in0 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm en clk rst_n cal_en code_ovr
+       code_in3 code_in2 code_in1 code_in0 cal_done code3 code2 code1 code0 lrc_top

* ----------------------------------------------------------------------------
* Next stage and status inputs
* ----------------------------------------------------------------------------
rlp     outp   vcm    10k
rln     outn   vcm    10k
clp     outp   vcm    1p
cln     outn   vcm    1p
xld3    code3    0 0 vdd vdd nc3  sky130_fd_sc_hd__inv_1
xld2    code2    0 0 vdd vdd nc2  sky130_fd_sc_hd__inv_1
xld1    code1    0 0 vdd vdd nc1  sky130_fd_sc_hd__inv_1
xld0    code0    0 0 vdd vdd nc0  sky130_fd_sc_hd__inv_1
xlddone cal_done 0 0 vdd vdd ncd  sky130_fd_sc_hd__inv_1
