limner-rc op-amp start-up from vcm late and from outputs at ground
* ----------------------------------------------------------------------------
* powerup.sp : filter start-up with vcm late and from a latched state
* ----------------------------------------------------------------------------
*
* First run: the supply ramps over 10 us and en rises at its end, while vcm
* stays at ground until 2 us later and then ramps over 1 us. Second run: the
* supply, en and vcm are settled, and every integrator starts with its
* outputs and summing nodes at 50 mV. In both, each integrator's output
* common mode must reach vcm, and the supply current must equal that of the
* operating point. The clock is stopped and the logic held in reset.

.include ../cells/lrc_search_rtl.sp
.include top_fixture.sp

.option xtrtol=7
.option sparse

.param t_go   = 10u
.param t_stop = 16u
.param t_clk  = 50n
.param t_edge = 1n
.param ramp   = 1
.param t_ramp = 10u
.param t_vcm  = 12u
.param t_vcmr = 1u
.param t_clk0 = 0
.param req    = 0
.param t_re   = 1
.param tone_a = 0
.param tone_b = 0
.param clk_on = 0
.param ovr    = 1
.param hold3  = 0
.param hold2  = 1
.param hold1  = 1
.param hold0  = 0
.param park   = 1
.csparam t_stop = {t_stop}

* latched state of the second run, which starts without an operating point
.ic v(xdut.xfilter.o1p)=50m v(xdut.xfilter.o1n)=50m v(xdut.xfilter.o2p)=50m v(xdut.xfilter.o2n)=50m
.ic v(outp)=50m v(outn)=50m
.ic v(xdut.xfilter.s1p)=50m v(xdut.xfilter.s1n)=50m v(xdut.xfilter.s2p)=50m v(xdut.xfilter.s2n)=50m
.ic v(xdut.xfilter.s3p)=50m v(xdut.xfilter.s3n)=50m
.csparam vsup   = {vdd}

.control
set num_threads=1
let nomeas = -1e30
save vdd#branch vcm xdut.xfilter.o1p xdut.xfilter.o1n xdut.xfilter.o2p xdut.xfilter.o2n outp outn

* ----------------------------------------------------------------------------
* Reference operating point, every source at its final level
* ----------------------------------------------------------------------------
alter vdd dc = $&vsup
alter ven dc = $&vsup
let vcm_final = vsup/2
alter vcmsrc dc = $&vcm_final
op
set iref_found = $&i(vdd)

alter vdd dc = 0
alter ven dc = 0
alter vcmsrc dc = 0

* ----------------------------------------------------------------------------
* vcm after en
* ----------------------------------------------------------------------------
tran 2n $&t_stop
let last = length(v(vcm)) - 1
let cm1 = abs((v(xdut.xfilter.o1p)[last] + v(xdut.xfilter.o1n)[last])/2 - v(vcm)[last])
let cm2 = abs((v(xdut.xfilter.o2p)[last] + v(xdut.xfilter.o2n)[last])/2 - v(vcm)[last])
let cm3 = abs((v(outp)[last] + v(outn)[last])/2 - v(vcm)[last])
let worst = cm1
if cm2 > worst
  let worst = cm2
end
if cm3 > worst
  let worst = cm3
end
let iref = $iref_found
let vcm_late_cm_mv = 1000 * worst
let vcm_late_idd_pct = 100 * abs(i(vdd)[last] - iref) / abs(iref)
set late_cm = $&vcm_late_cm_mv
set late_idd = $&vcm_late_idd_pct

* ----------------------------------------------------------------------------
* Outputs and summing nodes at ground
* ----------------------------------------------------------------------------
alter vdd dc = $&vsup
alter ven dc = $&vsup
alter vcmsrc dc = $&vcm_final
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vcmsrc[pwl] = [ 0 $&vcm_final 1 $&vcm_final ]
tran 2n 3u uic
let last = length(v(vcm)) - 1
let cm1 = abs((v(xdut.xfilter.o1p)[last] + v(xdut.xfilter.o1n)[last])/2 - v(vcm)[last])
let cm2 = abs((v(xdut.xfilter.o2p)[last] + v(xdut.xfilter.o2n)[last])/2 - v(vcm)[last])
let cm3 = abs((v(outp)[last] + v(outn)[last])/2 - v(vcm)[last])
let worst = cm1
if cm2 > worst
  let worst = cm2
end
if cm3 > worst
  let worst = cm3
end
let iref = $iref_found
let latched_cm_mv = 1000 * worst
let latched_idd_pct = 100 * abs(i(vdd)[last] - iref) / abs(iref)
let vcm_late_cm_mv = $late_cm
let vcm_late_idd_pct = $late_idd
let cm_error_mv = vcm_late_cm_mv
if latched_cm_mv > cm_error_mv
  let cm_error_mv = latched_cm_mv
end
let idd_error_pct = vcm_late_idd_pct
if latched_idd_pct > idd_error_pct
  let idd_error_pct = latched_idd_pct
end
print vcm_late_cm_mv vcm_late_idd_pct latched_cm_mv latched_idd_pct cm_error_mv idd_error_pct
.endc

.end
