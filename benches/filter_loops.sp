lrc_filter fixture: op-amp loops in place, bias from lrc_bias
* ----------------------------------------------------------------------------
* filter_loops.sp : filter in place for the dm_loop and cm_loop benches
* ----------------------------------------------------------------------------
*
* scripts/loop_bench.py adds the cells from the product netlist, with a Tian
* probe cut into every lrc_integrator, and the control. It steps vcode
* between codes 0 and 15 and drives one probe at a time.

.include ../cells/lrc_filter.sp

* Dynamic gmin stepping at a factor of 2 a step, and the default solver, as
* in top_fixture.sp: the filter on lrc_bias at ss_cold lost its operating
* point with the defaults.
.option gminfactor=2 sparse

* ----------------------------------------------------------------------------
* Supplies, common mode and code
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vcmsrc vcms  0     {vdd/2}
rcm    vcms  vcm   100
ccm    vcm   0     10p
vcode  bit   0     0

* ----------------------------------------------------------------------------
* Bias, en high through 1 kOhm
* ----------------------------------------------------------------------------
ven    en0   0     {vdd}
ren    en0   en    1k
xbias  en    ib1   ib2   ib3   ibvi  vdd   0     lrc_bias
xlvi   ibvi  ibvi  0     0     sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the replica's ibvi diode

* ----------------------------------------------------------------------------
* Mixer output at rest, 1 kOhm a side
* ----------------------------------------------------------------------------
vinp   srcp  0     {vdd/2}
vinn   srcn  0     {vdd/2}
rsrcp  srcp  inp   1k
rsrcn  srcn  inn   1k

xdut   inp   inn   outp  outn  vcm   bit   bit   bit   bit   ib1   ib2   ib3   vdd   0   lrc_filter

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
rlp    outp  vcm   10k
rln    outn  vcm   10k
clp    outp  vcm   1p
cln    outn  vcm   1p
