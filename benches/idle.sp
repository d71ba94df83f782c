limner-rc supply current with the calibration idle
* ----------------------------------------------------------------------------
* idle.sp : supply current after the start-up calibration
* ----------------------------------------------------------------------------
*
* The current is averaged over the last eight clock periods, which start
* well after cal_done, so it holds the op-amps, the bias, the clocked logic
* and whatever the replica and comparator still draw.

.include ../build/lrc_search.sp
.include top_fixture.sp

* With ngspice's default trtol of 7 a step across a clock edge could make a
* kit flop's output flip before its clock rose and flip back, so the flop lost
* the edge. trtol = 1 keeps every edge.
.option trtol=1

* KLU takes about 40 % off the transient of the kit-cell logic.
.option klu

.param t_go   = 100n
.param t_stop = 2.9u
.param t_clk  = 50n
.param t_edge = 1n
.param ramp   = 0
.param t_ramp = 1n
.param t_clk0 = 0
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
.csparam t_stop = {t_stop}
.csparam t_clk  = {t_clk}
.csparam vsup   = {vdd}

.control
save cal_done vdd#branch
* The step is held to 2 ns. With 10 ns the kit-cell flops lost counts.
tran 0.1n $&t_stop 0 2n

let nomeas = -1e30
let tdone  = nomeas
let iavg   = nomeas
let half   = vsup/2
meas tran tdone when v(cal_done)=$&half rise=1
let t_from = t_stop - 8*t_clk
meas tran iavg avg i(vdd) from=$&t_from to=$&t_stop
if (tdone <= 0) | (iavg <= nomeas)
  echo "error: the calibration never raised cal_done"
  quit 1
end
if tdone > t_from
  echo "error: cal_done rose inside the averaging window"
  quit 1
end

let idd_ma = -1000 * iavg
print idd_ma
.endc

.end
