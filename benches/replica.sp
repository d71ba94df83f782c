lrc_replica charge window, levels, current and code threshold
* ----------------------------------------------------------------------------
* replica.sp : charge window, levels, current and code threshold
* ----------------------------------------------------------------------------
* Xdut runs four trials from logic edges, with the comparator on vcap and vth:
* code 6 first, then 1, 14 and 6 again. vi_en rises 400 ns before the first
* trial. Xlate runs the same trials with its vi_en rising only 100 ns before
* the first window, and its first two windows are compared with those of Xdut.
* Xprobe and Xprobe2 are replicas at code 6 whose vcap a probe source
* ramps from 0 to vdd/2, in 50 ns and in 100 ns. The two charges give the
* replica's charge capacitance over the ramp and the mirror's mean current.
* Xprobe's op point at vcap = vdd/4 also gives the small-signal capacitance
* at other codes. The filter's bank is stood in for by its unit and its fixed
* part, and R1 by a copy of its resistor.

.param tper  = 50n
.param ten   = 200n
.param tlate = 550n

* filter bank (fixed part of 15 units) and R1, for the equivalent capacitance
.param cu_w  = 10.75
.param r1_l  = 61.40

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vddr   vddr   0      {vdd}
Vddb   vddb   0      {vdd}

* ----------------------------------------------------------------------------
* Bias, one per replica, en high through the receiver's 1 kOhm
* ----------------------------------------------------------------------------
Ven    en0    0      {vdd}
Ren    en0    en     1k
Xbias  en     b1     b2     b3     ibvi   vddb   0      lrc_bias
Xbias2 en     c1     c2     c3     ibvi2  vdd    0      lrc_bias
Xl1    b1     b1     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2    b2     b2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl3    b3     b3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4    c1     c1     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl5    c2     c2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl6    c3     c3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Logic edges, each through 300 Ohm into a kit buffer
* ----------------------------------------------------------------------------
Vvi    vi0    0      PWL(0 0 {ten} 0 {ten+0.3n} {vdd})
Vrr    rr0    0      PWL(0 {vdd} 650n {vdd} 650.3n 0 750n 0 750.3n {vdd} 800n {vdd} 800.3n 0
+                        900n 0 900.3n {vdd} 950n {vdd} 950.3n 0 1050n 0 1050.3n {vdd}
+                        1100n {vdd} 1100.3n 0 1200n 0 1200.3n {vdd})
Vst    st0    0      PWL(0 0 700n 0 700.3n {vdd} 750n {vdd} 750.3n 0 850n 0 850.3n {vdd}
+                        900n {vdd} 900.3n 0 1000n 0 1000.3n {vdd} 1050n {vdd} 1050.3n 0
+                        1150n 0 1150.3n {vdd} 1200n {vdd} 1200.3n 0)
Vt3    t30    0      PWL(0 0 900n 0 900.3n {vdd} 1050n {vdd} 1050.3n 0)
Vt2    t20    0      PWL(0 0 600n 0 600.3n {vdd} 750n {vdd} 750.3n 0 900n 0 900.3n {vdd})
Vt1    t10    0      PWL(0 0 600n 0 600.3n {vdd} 750n {vdd} 750.3n 0 900n 0 900.3n {vdd})
Vt0    t00    0      PWL(0 0 750n 0 750.3n {vdd} 900n {vdd} 900.3n 0)
Rvi    vi0    vi1    300
Rrr    rr0    rr1    300
Rst    st0    st1    300
Rt3    t30    t31    300
Rt2    t20    t21    300
Rt1    t10    t11    300
Rt0    t00    t01    300
Xbvi   vi1    0      0      vdd    vdd    vi_en  sky130_fd_sc_hd__buf_2
Xbrr   rr1    0      0      vdd    vdd    rep_rst sky130_fd_sc_hd__buf_2
Xbst   st1    0      0      vdd    vdd    strobe sky130_fd_sc_hd__buf_2
Xbt3   t31    0      0      vdd    vdd    t3     sky130_fd_sc_hd__buf_2
Xbt2   t21    0      0      vdd    vdd    t2     sky130_fd_sc_hd__buf_2
Xbt1   t11    0      0      vdd    vdd    t1     sky130_fd_sc_hd__buf_2
Xbt0   t01    0      0      vdd    vdd    t0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Replica under test with the comparator and its kit cell load
* ----------------------------------------------------------------------------
Xdut   vi_en  rep_rst t3    t2     t1     t0     vcap   vth    ibvi   vddr   0  lrc_replica
Xcmp   vcap   vth    strobe vi_en  out    vdd    0      lrc_comparator
Xload  out    0      0      vdd    vdd    y      sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Replica enabled 100 ns before its first window, its own bias and comparator
* ----------------------------------------------------------------------------
Vvil   vil0   0      PWL(0 0 {tlate} 0 {tlate+0.3n} {vdd})
Rvil   vil0   vil1   300
Xbvil  vil1   0      0      vdd    vdd    vi_late sky130_fd_sc_hd__buf_2
Xlate  vi_late rep_rst t3   t2     t1     t0     lcap   lth    ibvil  vdd    0  lrc_replica
Xlcmp  lcap   lth    strobe vi_late lout  vdd    0      lrc_comparator
Xlload lout   0      0      vdd    vdd    ly     sky130_fd_sc_hd__inv_1
Xbias4 en     e1     e2     e3     ibvil  vdd    0      lrc_bias
Xl10   e1     e1     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl11   e2     e2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl12   e3     e3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Probe replicas, enabled and out of reset, vcap driven by the probe sources
* ----------------------------------------------------------------------------
Vpv    pvi    0      {vdd}
Vpr    prr    0      0
Vp3    p3     0      0
Vp2    p2     0      {vdd}
Vp1    p1     0      {vdd}
Vp0    p0     0      0
Vpck   pck    0      0
Vprobe pcap   0      DC {vdd/4} AC 1 PWL(0 {vdd/4} 10n {vdd/4} 10.1n 0 300n 0 350n {vdd/2})
Xprobe pvi    prr    p3     p2     p1     p0     pcap   pth    ibvi2  vdd    0  lrc_replica
Xpcmp  pcap   pth    pck    vdd    pout   vdd    0      lrc_comparator
Vprob2 qcap   0      PWL(0 {vdd/4} 10n {vdd/4} 10.1n 0 300n 0 400n {vdd/2})
Xprob2 pvi    prr    p3     p2     p1     p0     qcap   qth    ibvi3  vdd    0  lrc_replica
Xqcmp  qcap   qth    pck    vdd    qout   vdd    0      lrc_comparator
Xbias3 en     d1     d2     d3     ibvi3  vdd    0      lrc_bias
Xl7    d1     d1     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl8    d2     d2     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl9    d3     d3     0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter stand-ins
Vcu    ncu    0      DC 0 AC 1
XCu    ncu    0      sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
Vcf    ncf    0      DC 0 AC 1
XCf    ncf    0      sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} mult=15 m=15
Vr1    nr1    0      1
XR1    nr1    0      0      sky130_fd_pr__res_high_po w=1.41 l={r1_l}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trials
* ----------------------------------------------------------------------------
save v(vcap) v(vth) v(rep_rst) v(strobe) v(out) v(vdd) v(xdut.xvi.vref) v(xdut.vr) i(vddr) v(lcap)
+    i(vprobe) i(vprob2) i(vcu) i(vcf) i(vr1) v(xprobe.vr)
tran 0.1n 1210n

meas tran x_vsup find v(vdd) at=1n
meas tran x_idle avg i(vddr) from=100n to=190n
meas tran x_ical avg i(vddr) from=600n to=750n

* trial A, code 6, and the copy D after three trials
meas tran x_trel_a when v(rep_rst)={vdd/2} fall=1
meas tran x_tstr_a when v(strobe)={vdd/2} rise=1
let t_a = x_trel_a - 1n
let t_b = x_trel_a + 10n
let t_c = x_trel_a + 40n
meas tran x_vped find v(vcap) at=$&t_a
meas tran x_v1_a find v(vcap) at=$&t_b
meas tran x_v2_a find v(vcap) at=$&t_c
meas tran x_vt_a find v(vcap) at=x_tstr_a
meas tran x_vth_a find v(vth) at=x_tstr_a
meas tran x_vref find v(xdut.xvi.vref) at=x_tstr_a
let t_d = x_tstr_a + 40n
meas tran x_out6 find v(out) at=$&t_d
let slope6 = (x_v2_a - x_v1_a)/30n
let vt6 = x_vt_a
let vth6 = x_vth_a

meas tran x_trel_d when v(rep_rst)={vdd/2} fall=4
meas tran x_tstr_d when v(strobe)={vdd/2} rise=4
let t_b = x_trel_d + 10n
let t_c = x_trel_d + 40n
meas tran x_v1_d find v(vcap) at=$&t_b
meas tran x_v2_d find v(vcap) at=$&t_c
meas tran x_vt_d find v(vcap) at=x_tstr_d
let vt6d = x_vt_d
let slope6d = (x_v2_d - x_v1_d)/30n

* trials B and C, codes 1 and 14
meas tran x_tstr_b when v(strobe)={vdd/2} rise=2
meas tran x_vt_b find v(vcap) at=x_tstr_b
meas tran x_vth1 find v(vth) at=x_tstr_b
let vt1 = x_vt_b
meas tran x_tstr_c when v(strobe)={vdd/2} rise=3
meas tran x_vt_c find v(vcap) at=x_tstr_c
meas tran x_vth14 find v(vth) at=x_tstr_c
let vt14 = x_vt_c
let t_d = x_tstr_c + 40n
meas tran x_out14 find v(out) at=$&t_d

* the late replica's first two windows
meas tran x_vl_a find v(lcap) at=x_tstr_a
meas tran x_vl_b find v(lcap) at=x_tstr_b
let first_err = 100*(x_vl_a/x_vt_a - 1)
let second_err = 100*(x_vl_b/x_vt_b - 1)

* vr when the first trial starts, 400 ns after vi_en
meas tran x_vr400 find v(xdut.vr) at=600n

* probe charges over the two ramps
meas tran x_q1 integ i(vprobe) from=300n to=350n
meas tran x_q2 integ i(vprob2) from=300n to=400n

* ----------------------------------------------------------------------------
* Mirror current, replica capacitance, filter stand-ins
* ----------------------------------------------------------------------------
set vsup = $&x_vsup
op
let i_mid = i(vprobe)
let r1 = 1/(-i(vr1))
let vr_op = v(xprobe.vr)
setplot const
let i_mid = op1.i_mid
let r1 = op1.r1
let vr_op = op1.vr_op

* one ac point a code; the probe current of a capacitor lags by 90 degrees
ac lin 1 1meg 1meg
let c6 = -imag(i(vprobe))/(2*pi*1meg)
let cu = -imag(i(vcu))/(2*pi*1meg)
let cf = -imag(i(vcf))/(2*pi*1meg)
setplot const
let c6 = ac1.c6
let cu = ac1.cu
let cf = ac1.cf

alter vp3 dc = 0
alter vp2 dc = 0
alter vp1 dc = 0
alter vp0 dc = $vsup
ac lin 1 1meg 1meg
let c1 = -imag(i(vprobe))/(2*pi*1meg)
setplot const
let c1 = ac2.c1

alter vp3 dc = $vsup
alter vp2 dc = $vsup
alter vp1 dc = $vsup
alter vp0 dc = 0
ac lin 1 1meg 1meg
let c14 = -imag(i(vprobe))/(2*pi*1meg)
setplot const
let c14 = ac3.c14

alter vp0 dc = $vsup
ac lin 1 1meg 1meg
let c15 = -imag(i(vprobe))/(2*pi*1meg)
setplot const
let c15 = ac4.c15

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const
let vt6 = tran1.vt6
let vt6d = tran1.vt6d
let vt1 = tran1.vt1
let vt14 = tran1.vt14
let vth6 = tran1.vth6
let slope6 = tran1.slope6

* the source takes I - C dV/dt, so the two ramps separate charge and current
let qc = tran1.x_q2 - 2*tran1.x_q1
let i_avg = (tran1.x_q2 - tran1.x_q1)/50n
let cq6 = qc/($vsup/2)
let unit = (c14 - c1)/13
let fix_units = (c1 + cq6 - c6 - unit)/unit

let window_ns = cq6*vt6/i_avg/1n
let window_slope_ns = vt6/slope6/1n
let window_repeat_ns = vt6d/tran1.slope6d/1n
let vth_v = vth6
let first_window_error_pct = tran1.first_err
let second_window_error_pct = tran1.second_err
let vref_v = tran1.x_vref
let i_ua = i_avg/1u
let i_mid_ua = i_mid/1u
let ron = tran1.x_vped/i_mid
let reset_tau_ns = ron*c15/1n
let idd_cal_ua = -tran1.x_ical/1u
let idd_idle_ua = -tran1.x_idle/1u
let vi_settle_pct = 100*(tran1.x_vr400/vr_op - 1)
let crep6_pf = cq6/1p
let crep6_ac_pf = c6/1p
let crep1_pf = c1/1p
let crep14_pf = c14/1p
let crep15_pf = c15/1p
let cu_pf = cu/1p
let r1_kohm = r1/1k

* filter capacitance per side at which each trial flips, and its RC product
let cfil6_pf = (cf - 0.5*cu + 6*cu)*vt6/vth6/1p
let cfil1_pf = (cf - 0.5*cu + cu)*vt1/tran1.x_vth1/1p
let cfil14_pf = (cf - 0.5*cu + 14*cu)*vt14/tran1.x_vth14/1p
let tau_eq_ns = r1*cfil6_pf*1p/1n
let tau_eq1_ns = r1*cfil1_pf*1p/1n
let tau_eq14_ns = r1*cfil14_pf*1p/1n
* the trial that ends nearest Vth is the one that decides at this corner
let e1 = abs(vt1/tran1.x_vth1 - 1)
let e6 = abs(vt6/vth6 - 1)
let e14 = abs(vt14/tran1.x_vth14 - 1)
let tau_near_ns = tau_eq_ns
let near_code = 6
if e1 < e6
  let tau_near_ns = tau_eq1_ns
  let near_code = 1
end
if e14 < e6
  if e14 < e1
    let tau_near_ns = tau_eq14_ns
    let near_code = 14
  end
end
let out_code6 = tran1.x_out6 gt $vsup/2
let out_code14 = tran1.x_out14 gt $vsup/2

echo "window_ns = $&window_ns"
echo "window_slope_ns = $&window_slope_ns"
echo "window_repeat_ns = $&window_repeat_ns"
echo "vth_v = $&vth_v"
echo "first_window_error_pct = $&first_window_error_pct"
echo "second_window_error_pct = $&second_window_error_pct"
echo "vref_v = $&vref_v"
echo "i_ua = $&i_ua"
echo "i_mid_ua = $&i_mid_ua"
echo "reset_tau_ns = $&reset_tau_ns"
echo "idd_cal_ua = $&idd_cal_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "vi_settle_pct = $&vi_settle_pct"
echo "crep6_pf = $&crep6_pf"
echo "crep6_ac_pf = $&crep6_ac_pf"
echo "fix_units = $&fix_units"
echo "crep1_pf = $&crep1_pf"
echo "crep14_pf = $&crep14_pf"
echo "crep15_pf = $&crep15_pf"
echo "cu_pf = $&cu_pf"
echo "r1_kohm = $&r1_kohm"
echo "cfil_eq_pf = $&cfil6_pf"
echo "cfil_eq1_pf = $&cfil1_pf"
echo "cfil_eq14_pf = $&cfil14_pf"
echo "tau_eq_ns = $&tau_eq_ns"
echo "tau_eq1_ns = $&tau_eq1_ns"
echo "tau_eq14_ns = $&tau_eq14_ns"
echo "tau_near_ns = $&tau_near_ns"
echo "near_code = $&near_code"
echo "out_code6 = $&out_code6"
echo "out_code14 = $&out_code14"
.endc

.end
