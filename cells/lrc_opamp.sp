* ----------------------------------------------------------------------------
* lrc_opamp.sp : fully differential two-stage Miller op-amp
* ----------------------------------------------------------------------------
* The loads take their whole gate from lrc_cmfb. A fixed share of load
* current would let the amplifier rest with its outputs near vss, where the
* summing nodes pull the input pair and its tail into triode.

.subckt lrc_opamp inp inn outp outn cmc ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* NMOS unit 4/1 at 5 uA, low vdsat for the tail at ss_cold
xmb    ib     ib     vss   vss  sky130_fd_pr__nfet_01v8     w=8  l=1   nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode, 10 uA in
xmcn   pcas   ib     vss   vss  sky130_fd_pr__nfet_01v8     w=4  l=1   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 5 uA
xmcd   pcas   pcas   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2   nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xmcp   ncas   pcas   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=2   nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 5 uA into the cascode stack
xmsp   nsink  pcas   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 10 uA into the sink diode
xmsd   nsink  nsink  vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ one finger of the sinks

* Start-up sinks. Each first-stage output is pulled down by a small fixed
* current, so that a starved pair (outputs and summing nodes near vss, as
* when vcm arrives after en) can no longer hold the output stage off. In
* normal operation the CMFB adds this current to the loads.
xmkp   firstp ib     vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1.25 uA, costs 7 mV of output common mode
xmkn   firstn ib     vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

* The cascode gate rides on the tail node, so the pair keeps 0.15 V across it
* for any input common mode and corner. More would push the cascode out of
* saturation at ss_cold, where the output stage holds firstp near 0.48 V.
xmcs   ncas   ncas   stack vss  sky130_fd_pr__nfet_01v8_lvt w=3  l=0.5 nf=1  ad=0.87 as=0.87 pd=6.58  ps=6.58   $ cascode replica at its current density
xrcs   stack  tail   vss   sky130_fd_pr__res_high_po w=0.35 l=30                                                $ 30 kOhm, 0.15 V

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
xmt    tail   ib     vss   vss  sky130_fd_pr__nfet_01v8     w=96  l=1  nf=8  ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 120 uA, 24 units, 5 uA of it for the stack
xm1    casp   inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=64 l=1   nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ weak inversion for gm and matching
xm2    casn   inn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=64 l=1   nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ lvt leaves the tail its vdsat at vcm 0.81 V
xm3    firstp ncas   casp  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4  ad=4.64 as=6.96 pd=33.16 ps=49.74  $ cascode for A0 into the 3.6 kOhm load
xm4    firstn ncas   casn  vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4  ad=4.64 as=6.96 pd=33.16 ps=49.74
xm5    firstp cmc    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2   nf=2  ad=2.9  as=5.8  pd=20.58 ps=41.16  $ 60 uA, long and low gm for matching
xm6    firstn cmc    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2   nf=2  ad=2.9  as=5.8  pd=20.58 ps=41.16

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* The sinks are driven too, through a coupling capacitor, which about doubles
* the output-stage gm above a few MHz for no extra current.
xm7    outp   firstp vdd   vdd  sky130_fd_pr__pfet_01v8     w=36 l=0.18 nf=8 ad=5.22 as=6.52 pd=38.32 ps=47.9   $ 230 uA, short for gm over gate charge
xm8    outn   firstn vdd   vdd  sky130_fd_pr__pfet_01v8     w=36 l=0.18 nf=8 ad=5.22 as=6.52 pd=38.32 ps=47.9
xm9    outp   sinkp  vss   vss  sky130_fd_pr__nfet_01v8     w=24 l=0.5 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54  $ 230 uA, 24 fingers of the diode
xm10   outn   sinkn  vss   vss  sky130_fd_pr__nfet_01v8     w=24 l=0.5 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
xrbp   nsink  sinkp  vss   sky130_fd_pr__res_high_po w=0.35 l=200                                               $ 200 kOhm, corner near 3 MHz
xrbn   nsink  sinkn  vss   sky130_fd_pr__res_high_po w=0.35 l=200
xcbp   firstp sinkp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                 $ 0.2 pF, bottom plate on the sink gate
xcbn   firstn sinkn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* Rz is a compromise between the loads of the three positions. A larger Rz
* puts its zero onto the output pole of the heavily loaded int3, but in the
* lightly loaded int2 the same zero holds the loop gain near 0 dB up to
* 500 MHz, where the margin is gone (23 deg at ss_cold with 1.9 kOhm on the
* schematic). The drawn integrator's wiring adds about 0.15 pF to each
* first-stage output and 0.55 pF to each output, which left 41 deg at ff_cold
* with 1.3 kOhm and 0.81 pF, so both grew.
xrzp   firstp zp     vss   sky130_fd_pr__res_high_po w=1.41 l=8                                                 $ 2.1 kOhm
xrzn   firstn zn     vss   sky130_fd_pr__res_high_po w=1.41 l=8
xccp   zp     outp         sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                                 $ 1.16 pF, bottom plate on the output
xccn   zn     outn         sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends lrc_opamp
