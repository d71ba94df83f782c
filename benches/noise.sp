lrc_filter testbench: input-referred noise, 10 kHz to 4 MHz
* ----------------------------------------------------------------------------
* noise.sp : filter input-referred noise with the source in place
* ----------------------------------------------------------------------------
*
* The input source floats between the two 1 kOhm legs with its n side on the
* common-mode level. The circuit is symmetric, so the differential output sees
* exactly the differential input and the common-mode half cancels.

.param code = 6

.options sparse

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

* integrator bias
ib1    vdd   ib1   10u
ib2    vdd   ib2   10u
ib3    vdd   ib3   10u

xdut   inp inn outp outn vcm b3 b2 b1 b0 ib1 ib2 ib3 vdd 0 lrc_filter

* next stage
rlp    outp  vcm   10k
rln    outn  vcm   10k
clp    outp  vcm   1p
cln    outn  vcm   1p

.control
set sqrnoise
noise v(outp,outn) vin dec 50 10k 4meg 1
setplot noise2

* R_in must add about 4kTR over the band; zero means the poly resistors are noiseless
let rin   = inoise_total_r.xdut.xrinp.rbody
let total = inoise_total
if (total <= 0) | (rin < 1e-11)
  echo "error: noise not measured or the poly resistors make no noise"
  quit 1
end

let vn_uvrms     = sqrt(total)*1e6
let vn_rin_uvrms = sqrt(rin)*1e6
print vn_uvrms vn_rin_uvrms
.endc
.end
