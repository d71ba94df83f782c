* ----------------------------------------------------------------------------
* cal_run.sp : settings and measures of the calibration benches
* ----------------------------------------------------------------------------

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
.csparam t_go   = {t_go}
.csparam t_stop = {t_stop}
.csparam t_clk  = {t_clk}
.csparam vsup   = {vdd}

.control
set num_threads=1
save cal_done code3 code2 code1 code0 outp outn vdd#branch xdut.vi_en
tran 0.1n $&t_stop 0 2n

* ----------------------------------------------------------------------------
* Logic model
* ----------------------------------------------------------------------------
* A missing or stale d_cosim library leaves every output at zero.
let vimax = vecmax(v(xdut.vi_en))
if vimax < vsup/2
  echo "error: vi_en never rose, so the search logic did not run"
  quit 1
end

* ----------------------------------------------------------------------------
* Calibration
* ----------------------------------------------------------------------------
let nomeas = -1e30
let tdone  = nomeas
let iend   = nomeas
let half   = vsup/2
meas tran tdone when v(cal_done)=$&half rise=1
let t_from = t_stop - 400n
meas tran iend avg i(vdd) from=$&t_from to=$&t_stop
if (tdone <= 0) | (iend <= nomeas)
  echo "error: the calibration never raised cal_done"
  quit 1
end

let last = length(v(code3)) - 1
let bit3 = v(code3)[last] gt half
let bit2 = v(code2)[last] gt half
let bit1 = v(code1)[last] gt half
let bit0 = v(code0)[last] gt half
let code = 8*bit3 + 4*bit2 + 2*bit1 + bit0
let volt3 = bit3 * vsup
let volt2 = bit2 * vsup
let volt1 = bit1 * vsup
let volt0 = bit0 * vsup

* cal_done leaves a flop just after a rising edge, so the edges from t_go up
* to it are counted.
let cycles = ceil((tdone - t_go) / t_clk)

* Scalars of this plot are carried into the next ones as variables
set code_found = $&code
set cycles_found = $&cycles
set iend_found = $&iend

* ----------------------------------------------------------------------------
* Hold the code, park the logic, and solve the operating point
* ----------------------------------------------------------------------------
* The AC operating point holds rst_n low, so that no flop is left to the DC
* solver, and cal_en high. Its supply current must then agree with the end
* of the transient.
alter vcal dc = $&vsup
alter vovr dc = $&vsup
alter vci3 dc = $&volt3
alter vci2 dc = $&volt2
alter vci1 dc = $&volt1
alter vci0 dc = $&volt0
op
let iend = $iend_found
let iop  = i(vdd)

* d_cosim holds its outputs at zero here, so the banks must take code_in
* through the kit-cell override mux.
let half = vsup/2
let code_op = 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let code_want = $code_found
if code_op ne code_want
  echo "error: the AC operating point holds code $&code_op, not the calibrated $&code_want"
  quit 1
end
let iop_delta_pct = 100 * abs(iop - iend) / abs(iend)
if iop_delta_pct > 5
  echo "error: the AC operating point draws $&iop A against $&iend A at the end of the transient"
  quit 1
end
set delta_found = $&iop_delta_pct

* ----------------------------------------------------------------------------
* Calibrated response
* ----------------------------------------------------------------------------
ac dec 200 10k 30meg
let nomeas = -1e30
let g0   = nomeas
let gmax = nomeas
let gmin = nomeas
let g8   = nomeas
let f3   = nomeas
let gout = db(v(outp) - v(outn))
wrdata response.txt gout
meas ac g0   find gout at=10k
meas ac gmax max  gout from=10k to=3.2meg
meas ac gmin min  gout from=10k to=3.2meg
meas ac g8   find gout at=8meg
let target = g0 - 3
meas ac f3   when gout=$&target fall=1
if (g0 <= nomeas) | (gmax <= nomeas) | (gmin <= nomeas) | (g8 <= nomeas) | (f3 <= 0)
  echo "error: a filter measure failed"
  quit 1
end

let code          = $code_found
let cal_cycles    = $cycles_found
let iop_delta_pct = $delta_found
let f3db_mhz      = f3 / 1e6
let ripple_db     = gmax - gmin
let atten8_db     = g0 - g8
let pass          = (f3db_mhz ge 3.8) & (f3db_mhz le 4.2) & (ripple_db le 1.0)
print code cal_cycles f3db_mhz ripple_db atten8_db pass iop_delta_pct
.endc
