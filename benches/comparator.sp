lrc_comparator decision time, polarity and aperture
* ----------------------------------------------------------------------------
* comparator.sp : decision time, polarity and aperture
* ----------------------------------------------------------------------------
* Xdut sees held inputs. inp stands in for vcap (5 pF, the replica bank near
* its mid code, fed through 2 kOhm so that its level can step between
* strobes) and inn for vth (22.5 kOhm with 1.5 pF, as the divider). Each test
* strobe follows a strobe at 50 mV of the opposite sign, so the SR latch must
* change state.
*
* Xramp sees inp ramp through vth at the replica's slope, Vth in 50 ns. The
* start of the ramp is searched until the decision flips, and the aperture is
* the time at which the undisturbed ramp crosses vth, after clk crosses vdd/2.

.param vth   = {vdd/2}
.param dv    = {0.002*vth}
.param slope = {vth/50n}
.param cramp = 5p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vdl    vddl   0      {vdd}

* ----------------------------------------------------------------------------
* Strobe, from a kit buffer as from the logic's flop
* ----------------------------------------------------------------------------
Vck    ck0    0      PWL(0 0 100n 0 100.3n {vdd} 150n {vdd} 150.3n 0 250n 0 250.3n {vdd} 300n {vdd}
+                        300.3n 0 400n 0 400.3n {vdd} 450n {vdd} 450.3n 0 550n 0 550.3n {vdd}
+                        600n {vdd} 600.3n 0)
Rck    ck0    ck1    300
Xck    ck1    0      0      vddl   vddl   clk    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Held inputs
* ----------------------------------------------------------------------------
Vp     sp     0      PWL(0 {vth-50m} 149n {vth-50m} 150n {vth+dv} 299n {vth+dv} 300n {vth+50m}
+                        449n {vth+50m} 450n {vth-dv})
Rp     sp     inp    2k
Cp     inp    0      5p
Vn     sn     0      {vth}
Rn     sn     inn    22.5k
Cn     inn    0      1.5p

Xdut   inp    inn    clk    vdd    out    vdd    0      lrc_comparator
Xload  out    0      0      vddl   vddl   y      sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Ramped input
* ----------------------------------------------------------------------------
Irmp   vddl   rinp   {cramp*slope}
Crmp   rinp   0      {cramp}
Vrs    rs0    0      PWL(0 {vdd} 200n {vdd} 200.3n 0)
Rrs    rs0    rs1    300
Xrs    rs1    0      0      vddl   vddl   rs     sky130_fd_sc_hd__buf_2
XMrs   rinp   rs     0      0      sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Rn2    sn     rinn   22.5k
Cn2    rinn   0      1.5p

Xramp  rinp   rinn   clk    vdd    rout   vdd    0      lrc_comparator
Xrload rout   0      0      vddl   vddl   ry     sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Decision time and polarity
* ----------------------------------------------------------------------------
save v(clk) v(out) v(vdd) v(xramp.la) v(xramp.lb) v(rinp) v(rinn)
tran 0.2n 620n

meas tran x_tclk_pos when v(clk)={vdd/2} rise=2
meas tran x_tout_pos when v(out)={vdd/2} rise=1 from=250n
meas tran x_out_pos find v(out) at=299n
meas tran x_tclk_neg when v(clk)={vdd/2} rise=4
meas tran x_tout_neg when v(out)={vdd/2} fall=1 from=550n
meas tran x_out_neg find v(out) at=599n
meas tran x_vsup find v(vdd) at=1n

let t_pos = (x_tout_pos - x_tclk_pos)/1n
let t_neg = (x_tout_neg - x_tclk_neg)/1n
let t_decide_ns = t_pos
if t_neg > t_pos
  let t_decide_ns = t_neg
end
let out_pos = x_out_pos gt x_vsup/2
let out_neg = x_out_neg gt x_vsup/2
echo "t_decide_ns = $&t_decide_ns"
echo "t_pos_ns = $&t_pos"
echo "t_neg_ns = $&t_neg"
echo "out_pos = $&out_pos"
echo "out_neg = $&out_neg"

* ----------------------------------------------------------------------------
* Aperture, ten halvings of a 4 ns span
* ----------------------------------------------------------------------------
* The search state lives in the const plot, which every tran plot can see.
* The ramp start moves by altering the reset source's PWL, with no reparse.
set vsup = $&x_vsup
setplot const
let pw = vector(6)
let pw[0] = 0
let pw[1] = $vsup
let pw[3] = $vsup
let pw[5] = 0
let lo = 198n
let hi = 202n
let txlo = 0
let txhi = 0
let nlo = 0
let nhi = 0
let k = 0
while k < 10
  let mid = (lo + hi)/2
  let pw[2] = mid
  let pw[4] = mid + 0.3n
  alter @vrs[pwl] = pw
  tran 0.2n 256n
  meas tran x_la find v(xramp.la) at=255n
  meas tran x_lb find v(xramp.lb) at=255n
  meas tran x_tck when v(clk)={vdd/2} rise=2
  let t1 = x_tck - 6n
  let t2 = x_tck - 1n
  meas tran x_v1 find v(rinp) at=$&t1
  meas tran x_v2 find v(rinp) at=$&t2
  meas tran x_vn find v(rinn) at=$&t2
  let tx = t2 + (x_vn - x_v2)*(t2 - t1)/(x_v2 - x_v1)
  if x_la < x_lb
    let lo = mid
    let txlo = tx
    let nlo = nlo + 1
  else
    let hi = mid
    let txhi = tx
    let nhi = nhi + 1
  end
  let k = k + 1
end

* a span that does not hold the flip leaves txlo or txhi unset
if nlo eq 0
  let t_aperture_ns = unset_bound
end
if nhi eq 0
  let t_aperture_ns = unset_bound
end
let t_aperture_ns = ((txlo + txhi)/2 - x_tck)/1n

echo "t_aperture_ns = $&t_aperture_ns"
.endc

.end
