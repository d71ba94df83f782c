lrc_integrator fixture: op-amp loops in the INT3 surroundings, bias from lrc_bias
* ----------------------------------------------------------------------------
* opamp.sp : one integrator at the worst load for the opamp bench
* ----------------------------------------------------------------------------
*
* scripts/loop_bench.py adds the cells from the product netlist, with Tian
* probes cut at the op-amp's input gates and at its load gates on cmc, and
* the control. It reads the open-loop gain, both loops and the supply
* current of vdd, which feeds the integrator alone.

* ----------------------------------------------------------------------------
* Supplies, common mode and code
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vddb   vddb   0      {vdd}
vcmsrc vcms   0      {vdd/2}
rcm    vcms   vcm    100
ccm    vcm    0      10p
vcode  bit    0      0

* ----------------------------------------------------------------------------
* Bias, en high through 1 kOhm, unused outputs loaded as in the filter
* ----------------------------------------------------------------------------
ven    en0    0      {vdd}
ren    en0    en     1k
xbias  en     ib     ib2    ib3    ibvi   vddb   0      lrc_bias
xlb2   ib2    ib2    0      0      sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ the op-amp's bias diode
xlb3   ib3    ib3    0      0      sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvi   ibvi   ibvi   0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ the replica's ibvi diode

xint   sump   sumn   outp   outn   bit    bit    bit    bit    vcm    ib     vdd    0      lrc_integrator

* ----------------------------------------------------------------------------
* INT3 surroundings
* ----------------------------------------------------------------------------
* The loss resistor closes the loop at DC. With the output load it gives
* 3.6 kOhm and 2.5 pF a side.
xrlp   outn   sump   0      sky130_fd_pr__res_high_po w=1.41 l=61.40   $ R1, loss
xrln   outp   sumn   0      sky130_fd_pr__res_high_po w=1.41 l=61.40
xrip   vcm    sump   0      sky130_fd_pr__res_high_po w=1.41 l=41.39   $ R1/1.47, from INT2
xrin   vcm    sumn   0      sky130_fd_pr__res_high_po w=1.41 l=41.39
rlp    outp   vcm    4.8k
rln    outn   vcm    4.8k
clp    outp   vcm    2.5p
cln    outn   vcm    2.5p
