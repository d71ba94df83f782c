* ----------------------------------------------------------------------------
* lrc_bias.sp : constant-gm bias with start-up and enable
* ----------------------------------------------------------------------------

.subckt lrc_bias en ib1 ib2 ib3 ibvi vdd vss

* enable inverter
XI1  enb  en   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XI2  enb  en   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* constant-gm core
XN1  vn   vn   vss  vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ moderate inversion at 10 uA
XN2  vp   vn   vs   vss sky130_fd_pr__nfet_01v8     w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ four times XN1 sets gm = 1/R
XR1  vs   vss  vss sky130_fd_pr__res_high_po        w=1.41 l=40.2                                       $ sets 10 uA at tt
XP1  vn   vp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ lvt keeps the stack inside 1.62 V at -40 C
XP2  vp   vp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58

* start-up
* XS1 holds sd high while the core carries no current, and XS3 then pulls
* current through both diodes. Once vn rises XS2 pulls sd low. This holds in
* a DC solution as well, because the zero-current state is not consistent.
* With XS1 at l = 20 (0.7 uA at ss_cold), and later at l = 4 (3.6 uA) with
* the drawn integrator, the operating point of the whole filter failed gmin
* and source stepping in some mismatch samples at ss_cold. At l = 1 (14 uA at
* ss_cold) all 40 converge.
XS1  sd   enb  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 25 uA pull-up at tt, strong enough for gmin stepping
XS2  sd   vn   vss  vss sky130_fd_pr__nfet_01v8     w=20   l=1    ad=5.8    as=5.8    pd=40.58 ps=40.58  $ holds sd near 30 mV against XS1 once the core runs
XS3  vp   sd   vn   vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ off with sd below vn
XS4  sd   enb  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ start-up off while en is low

* enable switches
XE1  vp   en   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ pmos gates to vdd while en is low
XE2  vn   enb  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ nmos gates to vss while en is low

* outputs, 10 uA each
XO1  ib1  vp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ copies of XP1
XO2  ib2  vp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XO3  ib3  vp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XO4  ibvi vp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58

* estimated wire loads
Cw1  vp   vss  20f
Cw2  vn   vss  10f
Cw3  ib1  vss  50f
Cw4  ib2  vss  50f
Cw5  ib3  vss  50f
Cw6  ibvi vss  50f

.ends lrc_bias
