lrc_filter testbench: input-referred noise, 10 kHz to 4 MHz
* ----------------------------------------------------------------------------
* noise.sp : filter input-referred noise with the source in place
* ----------------------------------------------------------------------------
*
* The input source floats between the two 1 kOhm legs with its n side on the
* common-mode level. The circuit is symmetric, so the differential output sees
* exactly the differential input and the common-mode half cancels.
*
* The bank code is the one whose corner lies nearest 4.0 MHz in capacitance,
* found by an AC run at every code, which stands in for the calibration at
* each process corner. The op-amps take their current from lrc_bias, so the
* bias block's noise is in the estimate.

.param code = 0

.options sparse
.csparam vdd_level = {vdd}

.include ../cells/lrc_filter.sp

* supplies and common mode
vdd    vdd   0     {vdd}
vcmsrc vcms  0     {vdd/2}
rcm    vcms  vcm   100
ccm    vcm   0     10p

* mixer output, 1 kOhm each side
vsrccm srcn  0     {vdd/2}
vin    srcp  srcn  dc 0 ac 1
rsrcp  srcp  inp   1k
rsrcn  srcn  inn   1k

* code bits from logic levels
vb3    b3    0     {vdd*floor(code/8)}
vb2    b2    0     {vdd*(floor(code/4) - 2*floor(code/8))}
vb1    b1    0     {vdd*(floor(code/2) - 2*floor(code/4))}
vb0    b0    0     {vdd*(code - 2*floor(code/2))}

* bias, en high through 1 kOhm
ven    en0   0     {vdd}
ren    en0   en    1k
xbias  en    ib1   ib2   ib3   ibvi  vdd   0     lrc_bias
xlvi   ibvi  ibvi  0     0     sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the replica's ibvi diode

xdut   inp inn outp outn vcm b3 b2 b1 b0 ib1 ib2 ib3 vdd 0 lrc_filter

* next stage
rlp    outp  vcm   10k
rln    outn  vcm   10k
clp    outp  vcm   1p
cln    outn  vcm   1p

.control
set num_threads=1

* bank code nearest 4.0 MHz
let best_code = -1
let best_err  = 1e30
let code = 0
while code < 16
  let v3 = vdd_level * floor(code/8)
  let v2 = vdd_level * (floor(code/4) - 2*floor(code/8))
  let v1 = vdd_level * (floor(code/2) - 2*floor(code/4))
  let v0 = vdd_level * (code - 2*floor(code/2))
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  ac dec 100 1meg 10meg
  let gout = db(v(outp) - v(outn))
  let g1 = gout[0]
  let f3 = -1
  let target = g1 - 3
  meas ac f3 when gout=$&target fall=1
  if f3 > 0
    let err = abs(4e6/f3 - 1)
    if err < const.best_err
      let const.best_err  = err
      let const.best_code = code
    end
  end
  destroy
  setplot const
  let code = code + 1
end
if best_code < 0
  echo "error: no code gave a corner"
  quit 1
end
let v3 = vdd_level * floor(best_code/8)
let v2 = vdd_level * (floor(best_code/4) - 2*floor(best_code/8))
let v1 = vdd_level * (floor(best_code/2) - 2*floor(best_code/4))
let v0 = vdd_level * (best_code - 2*floor(best_code/2))
alter vb3 dc = $&v3
alter vb2 dc = $&v2
alter vb1 dc = $&v1
alter vb0 dc = $&v0
set code_found = $&best_code

set sqrnoise
noise v(outp,outn) vin dec 50 10k 4meg 1
setplot noise2

let rin   = inoise_total_r.xdut.xrinp.rbody
let total = inoise_total
if (total <= 0) | (rin < 1e-11)
  echo "error: noise not measured or the poly resistors make no noise"
  quit 1
end

let vn_uvrms     = sqrt(total)*1e6
let vn_rin_uvrms = sqrt(rin)*1e6
let noise_code = $code_found
print vn_uvrms vn_rin_uvrms noise_code
.endc
.end
