* ----------------------------------------------------------------------------
* lrc_cmfb.sp : resistive-sense common-mode feedback amplifier
* ----------------------------------------------------------------------------

.subckt lrc_cmfb outp outn vcm cmc nbias vdd vss

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------
xrsp   outp   sense  vss  sky130_fd_pr__res_high_po w=0.35 l=60     $ 60 kOhm, over 10x the signal load
xrsn   outn   sense  vss  sky130_fd_pr__res_high_po w=0.35 l=60
xcsp   sense  outp        sky130_fd_pr__cap_mim_m3_1 w=7 l=7        $ 0.1 pF bypass, zero cancels the sense pole
xcsn   sense  outn        sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The pair is degenerated to hold the loop's unity gain well below the pole
* of cmc, which carries the large gates of the first-stage loads.
xmt1   srcs   nbias  vss  vss  sky130_fd_pr__nfet_01v8     w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 30 uA, 6 units
xmt2   srcr   nbias  vss  vss  sky130_fd_pr__nfet_01v8     w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrd    srcs   srcr   vss  sky130_fd_pr__res_high_po w=0.35 l=60     $ about 60 kOhm, holds the loop near 54 deg at ss with low resistor skew
xm1    cmc    sense  srcs vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2    ref    vcm    srcr vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3    cmc    cmc    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ half the first-stage load
xm4    ref    ref    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lrc_cmfb
