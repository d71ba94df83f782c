lrc_replica charge: mirror current, threshold and bank for the model
* ----------------------------------------------------------------------------
* model_replica.sp : mirror current, threshold and bank capacitance
* ----------------------------------------------------------------------------
*
* The replica is enabled and out of reset, with its comparator on vcap and vth
* as in lrc_top and the strobe low. A source holds vcap: its DC sweep from 0
* to vdd/2 gives the mirror's current over the ramp, and its AC current gives
* the capacitance on vcap at codes 0 and 15. model/model_bench.py turns them
* into the code at which a window of one clock period ends exactly at vth.

.include ../cells/lrc_bias.sp
.include ../cells/lrc_replica.sp
.include ../cells/lrc_comparator.sp

* ----------------------------------------------------------------------------
* Supplies and bias, en high through 1 kOhm
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en0    0      {vdd}
ren    en0    en     1k
xbias  en     ib1    ib2    ib3    ibvi   vdd    0      lrc_bias
xl1    ib1    ib1    0      0      sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ the op-amps' bias diodes
xl2    ib2    ib2    0      0      sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3    ib3    ib3    0      0      sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Replica and comparator
* ----------------------------------------------------------------------------
* logic levels, each through the 300 Ohm of a kit buffer's output
vvi    vi0    0      {vdd}
vrst   rst0   0      0
vstb   stb0   0      0
vt3    t30    0      0
vt2    t20    0      0
vt1    t10    0      0
vt0    t00    0      0
rvi    vi0    vi_en  300
rrst   rst0   rep_rst 300
rstb   stb0   strobe 300
rt3    t30    t3     300
rt2    t20    t2     300
rt1    t10    t1     300
rt0    t00    t0     300

vcap   vcap   0      dc {vdd/4} ac 1
xrep   vi_en  rep_rst t3    t2     t1     t0     vcap   vth    ibvi   vdd    0  lrc_replica
xcmp   vcap   vth    strobe vi_en  cmp    vdd    0      lrc_comparator
xbcmp  cmp    0      0      vdd    vdd    cmpb   sky130_fd_sc_hd__buf_1   $ the logic's cmp buffer in lrc_top

.control
set num_threads=1
* threshold and mirror current over the ramp
op
let vth_v = v(vth)
let vsup_v = v(vdd)
setplot const
let vth_v = op1.vth_v
let vsup_v = op1.vsup_v
set vsup = $&vsup_v
dc vcap 0 $&vth_v 0.01
wrdata ramp.txt abs(i(vcap))

* capacitance on vcap at codes 0 and 15
ac lin 1 1meg 1meg
let c0_ff = abs(imag(i(vcap)))/(2*pi*1meg)/1f
setplot const
let c0_ff = ac1.c0_ff
alter vt3 dc = $vsup
alter vt2 dc = $vsup
alter vt1 dc = $vsup
alter vt0 dc = $vsup
ac lin 1 1meg 1meg
let c15_ff = abs(imag(i(vcap)))/(2*pi*1meg)/1f
setplot const
let c15_ff = ac2.c15_ff

if (vth_v <= 0) | (c0_ff <= 0) | (c15_ff <= c0_ff)
  echo "error: a replica measure failed"
  quit 1
end
print vth_v c0_ff c15_ff
.endc
.end
