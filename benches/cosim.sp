* ----------------------------------------------------------------------------
* cosim.sp : one calibration, code and charge windows of one view
* ----------------------------------------------------------------------------
*
* scripts/cosim_bench.py puts one view of lrc_search ahead of this body and
* runs it once with each view. The settled start and the request follow the
* cal bench.

.include top_fixture.sp

.param t_go   = 100n
.param t_stop = 2.75u
.param t_clk  = 50n
.param t_edge = 1n
.param ramp   = 0
.param t_ramp = 1n
.param t_vcm  = 0
.param t_vcmr = {t_ramp}
.param t_clk0 = 0
.param req    = 1
.param t_re   = 1
.param tone_a = 0
.param tone_b = 0
.param clk_on = 1
.param ovr    = 0
.param hold3  = 0
.param hold2  = 0
.param hold1  = 0
.param hold0  = 0
.param park   = 0
.csparam vsup = {vdd}

.control
set num_threads=1
save cal_done code3 code2 code1 code0 xdut.vi_en xdut.rep_rst xdut.strobe
tran 0.1n 2.75u 0 2n

let nomeas = -1e30
let half   = vsup/2
let vimax  = vecmax(v(xdut.vi_en))
if vimax < half
  echo "error: vi_en never rose, so the search logic did not run"
  quit 1
end
let tdone = nomeas
meas tran tdone when v(cal_done)=$&half rise=1
if tdone <= 0
  echo "error: the calibration never raised cal_done"
  quit 1
end

let last = length(v(code3)) - 1
let code = 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code = $&code"

* ----------------------------------------------------------------------------
* Charge windows at the replica's pins
* ----------------------------------------------------------------------------
* A trial's window runs from rep_rst falling at the replica's reset switch to
* strobe rising at the comparator.
foreach trial 1 2 3 4
  let tfall = nomeas
  let trise = nomeas
  meas tran tfall when v(xdut.rep_rst)=$&half fall=$trial
  meas tran trise when v(xdut.strobe)=$&half rise=$trial
  if (tfall <= 0) | (trise <= tfall)
    echo "error: the charge window of trial $trial was not found"
    quit 1
  end
  let window = (trise - tfall) * 1e9
  echo "window$trial = $&window"
end
.endc

.end
