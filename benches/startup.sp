limner-rc power-up from a supply ramp with calibration
* ----------------------------------------------------------------------------
* startup.sp : supply ramp, bias start-up, power-up and repeat codes
* ----------------------------------------------------------------------------
*
* The supply ramps from 0 over 10 us. en, rst_n and cal_en rise together at
* its end, where the clock starts. Once the power-up search is done, cal_en
* falls and rises again, and the settled second search must find the same
* code.

.include ../build/lrc_search.sp
.include top_fixture.sp

* With ngspice's default trtol of 7 a step across a clock edge could make a
* kit flop's output flip before its clock rose and flip back, so the flop lost
* the edge. trtol = 1 keeps every edge.
.option trtol=1

* KLU takes about 40 % off the transient of the kit-cell logic.
.option klu

.param t_ramp = 10u
.param t_vcm  = 0
.param t_vcmr = {t_ramp}
.param t_go   = 10u
.param t_clk0 = 10u
.param req    = 1
.param t_re   = 12.45u
.param t_stop = 14.1u
.param t_clk  = 50n
.param t_edge = 1n
.param ramp   = 1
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
.csparam t_re   = {t_re}
.csparam t_stop = {t_stop}
.csparam t_clk  = {t_clk}
.csparam vsup   = {vdd}

.control
set num_threads=1
save cal_done code3 code2 code1 code0 @m.xdut.xbias.xo1.msky130_fd_pr__pfet_01v8_lvt[id]
* The step is held to 2 ns. Without a limit the ramp alone ran for over 20
* minutes, as the kit flops' internal nodes follow the rising supply.
tran 0.1n $&t_stop 0 2n

let nomeas = -1e30
let half   = vsup/2

* ----------------------------------------------------------------------------
* Power-up search
* ----------------------------------------------------------------------------
let tdone1 = nomeas
meas tran tdone1 when v(cal_done)=$&half rise=1
if (tdone1 <= 0) | (tdone1 >= t_re)
  echo "error: the power-up search was not done before the second request"
  quit 1
end
let powerup_cycles = ceil((tdone1 - t_go) / t_clk)

let t_first = t_re - 10n
let c3 = nomeas
let c2 = nomeas
let c1 = nomeas
let c0 = nomeas
meas tran c3 find v(code3) at=$&t_first
meas tran c2 find v(code2) at=$&t_first
meas tran c1 find v(code1) at=$&t_first
meas tran c0 find v(code0) at=$&t_first
if (c3 <= nomeas) | (c2 <= nomeas) | (c1 <= nomeas) | (c0 <= nomeas)
  echo "error: the power-up code could not be read"
  quit 1
end
let code_powerup = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)

* ----------------------------------------------------------------------------
* Second search, settled
* ----------------------------------------------------------------------------
let tdone2 = nomeas
meas tran tdone2 when v(cal_done)=$&half rise=2
if tdone2 <= t_re
  echo "error: the second search never raised cal_done"
  quit 1
end
let last = length(v(code3)) - 1
let code_settled = 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let code_delta = abs(code_powerup - code_settled)

* ----------------------------------------------------------------------------
* Bias settling
* ----------------------------------------------------------------------------
* The bias output current is read at the second request, long after the
* ramp, and the last excursion beyond 5 % of it after en rises is found.
let ibias = @m.xdut.xbias.xo1.msky130_fd_pr__pfet_01v8_lvt[id]
let ifinal = nomeas
meas tran ifinal find ibias at=$&t_first
if abs(ifinal) < 1e-6
  echo "error: the bias output carries no current"
  quit 1
end
let excess = abs(ibias - ifinal) / abs(ifinal)
let tlast = nomeas
meas tran tlast when excess=0.05 fall=last from=$&t_go
if tlast <= 0
  echo "error: the bias settling could not be found"
  quit 1
end
let t_settle_us = (tlast - t_go) * 1e6
if t_settle_us < 0
  let t_settle_us = 0
end

print powerup_cycles code_powerup code_settled code_delta t_settle_us
.endc

.end
