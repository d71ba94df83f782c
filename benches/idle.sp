limner-rc supply current with the calibration idle
* ----------------------------------------------------------------------------
* idle.sp : supply current with the clock running and no search
* ----------------------------------------------------------------------------
*
* rst_n is released with cal_en low, so the logic counts its hold with the
* V/I loop off, as it sits after a calibration. The banks hold the typical
* code through code_ovr. The current is averaged over eight clock periods
* and holds the op-amps, the bias, the clocked logic and whatever the
* replica and comparator still draw.

.include ../build/lrc_search.sp
.include top_fixture.sp

* With ngspice's default trtol of 7 a step across a clock edge could make a
* kit flop's output flip before its clock rose and flip back, so the flop lost
* the edge. trtol = 1 keeps every edge.
.option trtol=1

* KLU takes about 40 % off the transient of the kit-cell logic.
.option klu

.param t_go   = 100n
.param t_stop = 700n
.param t_clk  = 50n
.param t_edge = 1n
.param ramp   = 0
.param t_ramp = 1n
.param t_vcm  = 0
.param t_vcmr = {t_ramp}
.param t_clk0 = 0
.param req    = 0
.param t_re   = 1
.param tone_a = 0
.param tone_b = 0
.param clk_on = 1
.param ovr    = 1
.param hold3  = 0
.param hold2  = 1
.param hold1  = 1
.param hold0  = 0
.param park   = 0
.csparam t_stop = {t_stop}
.csparam t_clk  = {t_clk}
.csparam vsup   = {vdd}

.control
set num_threads=1
save cal_done vdd#branch xdut.vi_en
* The step is held to 2 ns. With 10 ns the kit-cell flops lost counts.
tran 0.1n $&t_stop 0 2n

let nomeas = -1e30
let iavg   = nomeas
let half   = vsup/2
let t_from = t_stop - 8*t_clk
meas tran iavg avg i(vdd) from=$&t_from to=$&t_stop
if iavg <= nomeas
  echo "error: the supply current could not be averaged"
  quit 1
end
if (vecmax(v(xdut.vi_en)) > half) | (vecmax(v(cal_done)) > half)
  echo "error: the logic left its idle state"
  quit 1
end

let idd_ma = -1000 * iavg
print idd_ma
.endc

.end
