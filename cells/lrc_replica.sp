* ----------------------------------------------------------------------------
* lrc_replica.sp : replica RC with V/I loop, mirror and bank
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* V/I loop, mirror and Vref/Vth divider
* ----------------------------------------------------------------------------
* vsense is the amplifier's sense input, tied to vr in lrc_replica. It is a
* port of its own so that a testbench can open the loop there.

.subckt lrc_replica_vi vi_en vsense vr iout vth ibvi vi_enb vdd vss

* enable inverter
XI1  vi_enb vi_en vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XI2  vi_enb vi_en vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ibvi consumer
* While idle, XS2 takes the ibvi current to vss and holds the nmos mirrors off.
XD1  ibvi   ibvi  vss  vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ ibvi pin near 0.75 V at 10 uA
XS2  ibvi   vi_enb vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ pin near 50 mV when idle

* amplifier, lvt pair for Vref near vdd/2 at 1.62 V and -40 C
XA1  oa     vsense ta  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=4    ad=5.8    as=5.8    pd=40.58 ps=40.58  $ 80 um2 each, 0.9 mV offset sigma
XA2  vg     vref  ta   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=4    ad=5.8    as=5.8    pd=40.58 ps=40.58
XA3  oa     oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ load pole near 50 MHz
XA4  vg     oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XN1  ta     ibvi  vss  vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 10 uA tail
XCC  vdd    vg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=60   l=20   ad=17.4   as=17.4   pd=120.6 ps=120.6  $ 10 pF mos capacitor, dominant pole for 60 deg

* slew boost
* While vr is far below Vref, kd is high, and it is already high when vi_en
* rises. XK3 adds tail current, so the amplifier pulls the mirror gates down
* quickly, and XK5 holds the cascode gates low, because the rising mirror
* drains would otherwise lift them through Cgs and cut the cascodes off. Near
* Vref, XK2 pulls kd low and both let go. The boost acts on a level, never on
* the vi_en edge, and is off in the DC solution.
XK1  kd     vi_enb vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, under 1 uA
XK2  kd     vr    vss  vss sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ trips near 0.6 V, outruns XK1 at ss_cold
XK3  ta     kd    vss  vss sky130_fd_pr__nfet_01v8     w=12   l=1    ad=3.48   as=3.48   pd=24.58 ps=24.58  $ about 0.2 mA of boost, mirror gates down in 100 ns
XK4  kd     vi_en vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ boost armed while idle, at no current
XK5  vcas   kd    vss  vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ outruns the 10 uA bias

* current mirror, 1 in and 3 out
* The units are separate devices so that each keeps its own mismatch.
XM0  ci     vg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=4    ad=8.7    as=8.7    pd=60.58 ps=60.58  $ 120 um2 units, vdsat near 0.3 V
XM1  co     vg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=4    ad=8.7    as=8.7    pd=60.58 ps=60.58
XM2  co     vg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=4    ad=8.7    as=8.7    pd=60.58 ps=60.58
XM3  co     vg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=4    ad=8.7    as=8.7    pd=60.58 ps=60.58
XS4  vg     vi_en vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ mirror off when idle

* cascodes hold both mirror drains equal while vcap ramps
XC0  vr     vcas  ci   ci  sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8    as=5.8    pd=40.58 ps=40.58  $ vdsat near 0.2 V, L = 1 for the output resistance
XC1  iout   vcas  co   co  sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4   as=17.4   pd=120.6 ps=120.6  $ three times XC0, drain load on vcap

* cascode bias
* XCB runs at a high overdrive, so vdd - vcas exceeds the cascode's own Vsg
* by the mirror's vdsat plus about 0.15 V, and tracks it over corners.
XN2  vcas   ibvi  vss  vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 10 uA, vcas recovers 50 ns after the boost
XCB  vcas   vcas  cb   vdd sky130_fd_pr__pfet_01v8_lvt w=2.2  l=4    ad=0.638  as=0.638  pd=4.98  ps=4.98   $ mirror vsd near 0.5 V
XS7  cb     vi_enb vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ XCB off when idle, standard Vt against leakage
XS5  vcas   vi_enb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ cascodes fully on from the first instant

* replica resistor, two copies of the filter's R1 in series
XR1  vr     rm    vss  sky130_fd_pr__res_high_po       w=1.41 l=61.40
XR2  rm     vss   vss  sky130_fd_pr__res_high_po       w=1.41 l=61.40

* Vref and Vth divider, on while calibrating
* Vth/Vref = (Rmid + Rbot)/Rbot is the only ratio the calibration sees, and
* the lengths of XR5 (Rmid) and XR6 (Rbot) set it. With Rrep = 2 R1, a 1:3
* mirror and a 50 ns window an ideal replica needs 1.040 to flip at
* R1 C = 72.1 ns. 1.052 centres this one at tt. The switch sits at the top, so
* its resistance moves only the common mode.
XS6  dt     vi_enb vdd vdd sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ under 1 kOhm against 45 kOhm, standard Vt against leakage
XR4  dt     vth   vss  sky130_fd_pr__res_high_po       w=1.41 l=194.1                                        $ Rtop, Vth near vdd/2
XR5  vth    vref  vss  sky130_fd_pr__res_high_po       w=1.41 l=8.49                                          $ Rmid, ratio pair
XR6  vref   vss   vss  sky130_fd_pr__res_high_po       w=1.41 l=184.19                                         $ Rbot, ratio pair
XCV  vth    vss   sky130_fd_pr__cap_mim_m3_1           w=27.2 l=27.2                                         $ 1.5 pF holds vth against comparator kickback

* estimated wire loads
Cw1  vg     vss   20f
Cw2  vr     vss   20f
Cw3  vref   vss   10f
Cw4  vth    vss   20f
Cw5  co     vss   10f

.ends lrc_replica_vi

* ----------------------------------------------------------------------------
* Replica bank and reset switch
* ----------------------------------------------------------------------------
* Top plates (c0) sit on vcap and bottom plates (c1) switch to vss, so every
* switch has its channel at 0 V. An off unit leaves its bottom-plate load in
* series with the unit, which adds the same amount for every off unit and so
* only scales the bank. The fixed part absorbs that share and the vcap load.

.subckt lrc_replica_bank vi_enb rep_rst t3 t2 t1 t0 vcap vss

* fixed part, 13 units and a trim, 14.82 units with the vcap load
* The trim sets the fixed part 0.32 unit above the half-unit rounding point,
* because the op-amps' bandwidth error leaves a slow part lower than a fast
* one. The shift is larger at the slow code 1/2 boundary than at the fast
* ones (0.9 % against 0.55 % for 0.15 unit), which evens the corner errors
* on both sides of each boundary. A change of the Vth/Vref ratio would move
* every boundary by the same share.
XCF  vcap   vss   sky130_fd_pr__cap_mim_m3_1           w=10.75 l=10.75 mult=13 m=13                          $ the filter's unit, as its fixed part
XCT  vcap   vss   sky130_fd_pr__cap_mim_m3_1           w=8.90 l=8.90                                         $ trim, fixed part 14.82 units at tt with the vcap load

* binary units, the filter's unit capacitor
* An m group shares one mismatch draw, and mult shrinks it to m separate units.
XU0  vcap   p0    sky130_fd_pr__cap_mim_m3_1           w=10.75 l=10.75                                       $ 237.6 fF
XU1  vcap   p1    sky130_fd_pr__cap_mim_m3_1           w=10.75 l=10.75 mult=2 m=2
XU2  vcap   p2    sky130_fd_pr__cap_mim_m3_1           w=10.75 l=10.75 mult=4 m=4
XU3  vcap   p3    sky130_fd_pr__cap_mim_m3_1           w=10.75 l=10.75 mult=8 m=8

* unit switches, width scaled with the bit
XW0  p0     t0    vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ Ron Cu near 0.1 ns, small bottom-plate load
XW1  p1     t1    vss  vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XW2  p2     t2    vss  vss sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XW3  p3     t3    vss  vss sky130_fd_pr__nfet_01v8     w=16   l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58

* reset switches
XRS  vcap   rep_rst vss vss sky130_fd_pr__nfet_01v8    w=32   l=0.15 ad=9.28   as=9.28   pd=64.58 ps=64.58  $ pedestal Ron Crep near 0.2 ns at code 15
XRI  vcap   vi_enb vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ holds vcap low when idle

* estimated bottom-plate and wire loads, 3 fF a unit
Cb0  p0     vss   3f
Cb1  p1     vss   6f
Cb2  p2     vss   12f
Cb3  p3     vss   24f
Cw1  vcap   vss   30f

.ends lrc_replica_bank

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------

.subckt lrc_replica vi_en rep_rst t3 t2 t1 t0 vcap vth ibvi vdd vss
XVI  vi_en  vr    vr   vcap vth ibvi vi_enb vdd vss lrc_replica_vi
XBK  vi_enb rep_rst t3 t2 t1 t0 vcap vss lrc_replica_bank
.ends lrc_replica
