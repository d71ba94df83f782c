lrc_bank testbench: bit switch time constant with the channel at vcm
* ----------------------------------------------------------------------------
* bank.sp : bank bit time constants and capacitances
* ----------------------------------------------------------------------------
*
* Each bank holds one code. Its out is driven by a small signal about vcm and
* its sum is held at vcm through an ammeter. The admittance a bit adds over
* code 0 is jwC/(1 + jw R_on C), so one AC point gives both R_on x C and C.

.include ../cells/lrc_bank.sp

* supplies and levels
vdd   vdd  0  {vdd}
vcm   vcm  0  {vdd/2}
vhi   hi   0  {vdd}
vlo   lo   0  0

* one bank a code
vo0   o0   0  dc {vdd/2} ac 1
vs0   s0   vcm 0
xb0   s0   o0  lo lo lo lo vcm vdd 0 lrc_bank

vo1   o1   0  dc {vdd/2} ac 1
vs1   s1   vcm 0
xb1   s1   o1  lo lo lo hi vcm vdd 0 lrc_bank

vo2   o2   0  dc {vdd/2} ac 1
vs2   s2   vcm 0
xb2   s2   o2  lo lo hi lo vcm vdd 0 lrc_bank

vo4   o4   0  dc {vdd/2} ac 1
vs4   s4   vcm 0
xb4   s4   o4  lo hi lo lo vcm vdd 0 lrc_bank

vo8   o8   0  dc {vdd/2} ac 1
vs8   s8   vcm 0
xb8   s8   o8  hi lo lo lo vcm vdd 0 lrc_bank

vo15  o15  0  dc {vdd/2} ac 1
vs15  s15  vcm 0
xb15  s15  o15 hi hi hi hi vcm vdd 0 lrc_bank

* isolated p-well junction of one integrator's switches, at vcm
vwell wl   0  dc {vdd/2} ac 1
xwell wl   vdd lrc_bank_well

.control
set num_threads=1
ac lin 1 50meg 50meg
let w    = 2*pi*50e6
let y0   = i(vs0)
let z1   = 1/(i(vs1) - y0)
let z2   = 1/(i(vs2) - y0)
let z4   = 1/(i(vs4) - y0)
let z8   = 1/(i(vs8) - y0)
let tau1 = -real(z1)/(w*imag(z1))
let tau2 = -real(z2)/(w*imag(z2))
let tau4 = -real(z4)/(w*imag(z4))
let tau8 = -real(z8)/(w*imag(z8))
let worst = vecmax(tau1)
if tau2 > worst
  let worst = tau2
end
if tau4 > worst
  let worst = tau4
end
if tau8 > worst
  let worst = tau8
end
let c0   = abs(imag(y0))/w
let c15  = abs(imag(i(vs15)))/w
let cbit = abs(1/(w*imag(z1)))
let well_pf = abs(imag(i(vwell)))/w*1e12

* a bit that adds no capacitance or a negative time constant was not measured
if (tau1 <= 0) | (tau2 <= 0) | (tau4 <= 0) | (tau8 <= 0) | (cbit < 1e-14)
  echo "error: bit time constant not measured"
  quit 1
end

let ron_tau_ns  = worst*1e9
let tau0_ns     = tau1*1e9
let tau1_ns     = tau2*1e9
let tau2_ns     = tau4*1e9
let tau3_ns     = tau8*1e9
let cfix_pf     = c0*1e12
let cunit_pf    = cbit*1e12
let cfull_pf    = c15*1e12
print ron_tau_ns tau0_ns tau1_ns tau2_ns tau3_ns cfix_pf cunit_pf cfull_pf well_pf
.endc
.end
