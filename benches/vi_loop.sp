lrc_replica V/I loop phase margin and lrc_bias start-up
* ----------------------------------------------------------------------------
* vi_loop.sp : V/I loop phase margin and bias start-up
* ----------------------------------------------------------------------------
* The V/I loop is built from the replica's own loop and bank subcircuits, and
* opened between vr and the amplifier's sense input by a Tian probe: a 0 V
* source in series and a current injected at the sense input. The two runs
* go to vi_loop.txt, and scripts/loop_margin.py takes the margin from every
* 0 dB crossing of the loop gain. The bank holds code 6 out of
* reset and the comparator loads vcap and vth, as in lrc_replica. Reset holds
* vcap low, as in the first cycle of a trial, since out of reset the mirror
* would run vcap to the rail. Three more
* bias cells show start-up: en stepped at 1 us, the supply ramped over 10 us
* with en following it, and en held low. A whole replica is also held idle.

.param ten   = 1u
.param tramp = 10u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vddr   vddr   0      {vdd}

* ----------------------------------------------------------------------------
* V/I loop with its load, bias from lrc_bias, en through 1 kOhm
* ----------------------------------------------------------------------------
Ven    en0    0      {vdd}
Ren    en0    en     1k
Xbias  en     b1     b2     b3     ibvi   vdd    0      lrc_bias
Vmb    b1     b1m    0
Xl1    b1m    b1m    0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2    b2     b2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl3    b3     b3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vvi    vi_en  0      {vdd}
Vrr    rep_rst 0     {vdd}
Vt3    t3     0      0
Vt2    t2     0      {vdd}
Vt1    t1     0      {vdd}
Vt0    t0     0      0
Vck    clk    0      0

Xvi    vi_en  vs     vr     vcap   vth    ibvi   vi_enb vddr   0      lrc_replica_vi
Xbank  vi_enb rep_rst t3    t2     t1     t0     vcap   0      lrc_replica_bank
Xcmp   vcap   vth    clk    vi_en  out    vdd    0      lrc_comparator
Xload  out    0      0      vdd    vdd    y      sky130_fd_sc_hd__inv_1

* Tian probe, sense side positive
Vinj   vs     vr     DC 0 AC 0
Iinj   0      vs     DC 0 AC 0

* a whole replica held idle, which must draw nothing in the DC solution
Vddi   vddi   0      {vdd}
Xidle  0      vddi   0      0      0      0      icap   ith    ibvi_i vddi   0  lrc_replica
Xbi    en     i1     i2     i3     ibvi_i vdd    0      lrc_bias
Xi1    i1     i1     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2    i2     i2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi3    i3     i3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Bias start-up, each cell loaded by diodes as the op-amps and the replica
* ----------------------------------------------------------------------------
Vens   ens0   0      DC {vdd} PWL(0 0 {ten} 0 {ten+1n} {vdd})
Rens   ens0   ens    1k
Xbs    ens    s1     s2     s3     s4     vdd    0      lrc_bias
Vms    s1     s1m    0
Xs1    s1m    s1m    0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2    s2     s2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs3    s3     s3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs4    s4     s4     0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vddp   vddp   0      DC {vdd} PWL(0 0 {tramp} {vdd})
Venp   enp0   0      DC {vdd} PWL(0 0 {tramp} {vdd})
Renp   enp0   enp    1k
Xbp    enp    p1     p2     p3     p4     vddp   0      lrc_bias
Vmp    p1     p1m    0
Xp1    p1m    p1m    0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2    p2     p2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3    p3     p3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp4    p4     p4     0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vddo   vddo   0      {vdd}
Veno   eno0   0      0
Reno   eno0   eno    1k
Xbo    eno    o1     o2     o3     o4     vddo   0      lrc_bias
Vmo    o1     o1m    0
Xo1    o1m    o1m    0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo2    o2     o2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo3    o3     o3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo4    o4     o4     0      0      sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Loop gain, Tian's two injections
* ----------------------------------------------------------------------------
op
let x_bias = i(vmb)
let x_bias_ddr = i(vddr)
let x_idd_bias = i(vdd)
let x_ioff = i(vmo)
let x_iddo = i(vddo)
let x_vr = v(vr)
let x_vref = v(xvi.vref)
let x_iddi = i(vddi)
setplot const
let bias_dc_ua = op1.x_bias/1u
let bias_off_na = op1.x_ioff/1n
let bias_idd_off_na = -op1.x_iddo/1n
let loop_err_pct = 100*(op1.x_vr/op1.x_vref - 1)
let rep_idle_na = -op1.x_iddi/1n

alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1k 1g
let tv = -v(vr)/v(vs)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 1g
let ia = i(vinj)
let tv = ac1.tv
set wr_singlescale
set wr_vecnames
wrdata vi_loop.txt tv ia
setplot const

* ----------------------------------------------------------------------------
* Bias start-up
* ----------------------------------------------------------------------------
save i(vms) i(vmp) v(vddp)
tran 5n 16u
meas tran x_is find i(vms) at=9.9u
meas tran x_ip find i(vmp) at=15.9u
let ers = abs(i(vms)/x_is - 1)
let erp = abs(i(vmp)/x_ip - 1)
meas tran x_ts when ers=0.05 cross=last
meas tran x_ts1 when ers=0.01 cross=last
meas tran x_tp when erp=0.05 cross=last
let settle_en_us = (x_ts - 1u)/1u
let settle_en_1pct_us = (x_ts1 - 1u)/1u
let ramp_in_band_us = x_tp/1u

echo "loop_err_pct = $&loop_err_pct"
echo "bias_dc_ua = $&bias_dc_ua"
echo "bias_off_na = $&bias_off_na"
echo "bias_idd_off_na = $&bias_idd_off_na"
echo "rep_idle_na = $&rep_idle_na"
echo "settle_en_us = $&settle_en_us"
echo "settle_en_1pct_us = $&settle_en_1pct_us"
echo "ramp_in_band_us = $&ramp_in_band_us"
.endc

.end
