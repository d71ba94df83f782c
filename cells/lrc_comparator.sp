* ----------------------------------------------------------------------------
* lrc_comparator.sp : StrongARM latch with SR output latch
* ----------------------------------------------------------------------------

.subckt lrc_comparator inp inn clk en out vdd vss

* clock buffer
XB1  clkb clk  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ light load on the strobe flop
XB2  clkb clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XB3  ck   clkb vss  vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ sharp edge on tail, resets and compensators
XB4  ck   clkb vdd  vdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58

* tail and input pair
XM0  tail ck   vss  vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ full tail current within the clock edge
XM1  xp   inp  tail vss sky130_fd_pr__nfet_01v8 w=32   l=0.5  ad=9.28   as=9.28   pd=64.58 ps=64.58  $ 16 um2 each for 1.2 mV offset sigma
XM2  xn   inn  tail vss sky130_fd_pr__nfet_01v8 w=32   l=0.5  ad=9.28   as=9.28   pd=64.58 ps=64.58  $ matched to XM1

* kickback compensation
* Each input also drives an nfet whose source and drain swing with the clock.
* XK1 and XK2 release their channel charge as the pair's channel forms, so the
* inputs are not kicked while the pair integrates. XK3 follows about 0.6 ns
* later and cancels the charge the pair takes in triode after the decision,
* so vth has nothing to recover through its divider while clk is high. inp is
* vcap, which is reset before the next decision, so it needs no such device
* and is spared its load.
XK1  ck   inp  ck   vss sky130_fd_pr__nfet_01v8 w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58  $ sized for zero kick at the decision
XK2  ck   inn  ck   vss sky130_fd_pr__nfet_01v8 w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58
XK3  ckd  inn  ckd  vss sky130_fd_pr__nfet_01v8 w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58  $ sized for zero net kick after it

* compensation delay, slow inverters
XD1  ckd1 ck   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long gates for a delay beyond the decision
XD2  ckd1 ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XD3  ckd2 ckd1 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XD4  ckd2 ckd1 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XD5  ckd3 ckd2 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XD6  ckd3 ckd2 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XD7  ckd  ckd3 vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ sharp edge on XK3
XD8  ckd  ckd3 vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* regenerative pairs
XM3  la   lb   xp   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ small, so the input pair sets the offset
XM4  lb   la   xn   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM5  la   lb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ restores the high side to vdd
XM6  lb   la   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* reset to vdd while ck is low
XM7  la   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ resets well inside the 100 ns low phase
XM8  lb   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM9  xp   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ clears the last decision from the pair drains
XM10 xn   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* set and reset from the latch outputs
XM11 set  la   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum inverters, equal load on la and lb
XM12 set  la   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM13 rst  lb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM14 rst  lb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* NOR SR latch, holds while the StrongARM resets
XM15 q    rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM16 q    qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM17 q1   rst  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ series pair at twice the width
XM18 q    qb   q1   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XM19 qb   set  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM20 qb   q    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM21 qb1  set  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XM22 qb   q    qb1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* idle clear
* The SR latch holds through every reset phase, so at DC it has no state of
* its own and an operating point finds it half way, drawing crowbar current.
* While the replica is idle (en low) q is held low, which leaves one DC
* solution and cmp low.
XE1  enb  en   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XE2  enb  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM25 q    enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ outruns the 1.68 um series pull-up of q

* output driver
XM23 out  qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88   $ drives one kit cell input
XM24 out  qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18

* estimated wire loads
Cw1  xp   vss  2f
Cw2  xn   vss  2f
Cw3  la   vss  2f
Cw4  lb   vss  2f
Cw5  tail vss  3f
Cw6  ck   vss  5f
Cw7  ckd  vss  3f
Cw8  out  vss  5f

.ends lrc_comparator
