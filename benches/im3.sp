limner-rc two-tone intermodulation after calibration
* ----------------------------------------------------------------------------
* im3.sp : 8 and 15 MHz tones, 1 MHz product
* ----------------------------------------------------------------------------
*
* The code is found by the calibration transient first. The tone run then
* holds it through code_ovr with the clock stopped and the logic in reset,
* which a receiver may do once calibrated. scripts/im3_post.py reads the
* waveforms and the 1 MHz gain that this deck writes.

.include ../cells/lrc_search_rtl.sp
.include top_fixture.sp

* ngspice drops trtol to 1 whenever XSPICE devices are present. The search
* runs as RTL here, so the default is restored.
.option xtrtol=7

* KLU lost the operating point of some mismatch samples at ss_cold, where
* the default solver, with its stronger pivoting, converges in gmin stepping.
.option sparse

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
.csparam t_stop = {t_stop}
.csparam vsup   = {vdd}

.control
set num_threads=1
save cal_done code3 code2 code1 code0 xdut.vi_en
tran 0.1n $&t_stop 0 2n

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
let half   = vsup/2
meas tran tdone when v(cal_done)=$&half rise=1
if tdone <= 0
  echo "error: the calibration never raised cal_done"
  quit 1
end
let last = length(v(code3)) - 1
let bit3 = v(code3)[last] gt half
let bit2 = v(code2)[last] gt half
let bit1 = v(code1)[last] gt half
let bit0 = v(code0)[last] gt half
let code_found = 8*bit3 + 4*bit2 + 2*bit1 + bit0
set code_held = $&code_found

* ----------------------------------------------------------------------------
* Held code, tones on
* ----------------------------------------------------------------------------
alterparam ovr    = 1
alterparam hold3  = $&bit3
alterparam hold2  = $&bit2
alterparam hold1  = $&bit1
alterparam hold0  = $&bit0
alterparam clk_on = 0
alterparam park   = 1
alterparam tone_a = 0.15
alterparam tone_b = 0.15
reset

* Gain from the mixer's EMF at the product frequency
ac lin 1 1meg 1meg
let gain_1mhz = abs(v(outp) - v(outn)) / abs(v(srcp) - v(srcn))
print gain_1mhz > im3_gain.txt
print gain_1mhz

* Two whole microseconds after two of settling
* d_cosim holds its outputs at zero in an operating point, and after a reset
* it may not send them again, so the held code is read back from the banks'
* lines at the start of the tone run, which is its operating point.
save srcp srcn outp outn code3 code2 code1 code0
option reltol=1e-5
tran 0.5n 4u 0 0.5n
let half = vsup/2
let code_run = 8*(v(code3)[0] gt half) + 4*(v(code2)[0] gt half) + 2*(v(code1)[0] gt half) + (v(code0)[0] gt half)
let code_want = $code_held
if code_run ne code_want
  echo "error: the tone run holds code $&code_run, not the calibrated $&code_want"
  quit 1
end
linearize srcp srcn outp outn
let vin  = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata im3_wave.txt vin vout
.endc

.end
