lrc_integrator testbench: common-mode loop gain of each op-amp in place
* ----------------------------------------------------------------------------
* cm_loop.sp : common-mode loop margins in the filter, codes 0 and 15
* ----------------------------------------------------------------------------
*
* Each integrator position of the filter is rebuilt with its op-amp outputs
* broken by a Tian probe (a 0 V source and an injected current a side), with
* the ladder, the coupling banks and the two other integrators around it.
* The three rings share no node but the supplies, so every probe is driven
* in the same AC run. The probes carry common-mode stimulus only,
* so each pair of runs sees the common-mode loop alone. The code bits are one
* source, stepped from 0 to 15 between the pairs of runs.

.include ../cells/lrc_opamp.sp
.include ../cells/lrc_cmfb.sp
.include ../cells/lrc_bank.sp

* ----------------------------------------------------------------------------
* Ladder without its integrators, follows cells/lrc_filter.sp
* ----------------------------------------------------------------------------
.subckt ladder inp inn s1p s1n o1p o1n s2p s2n o2p o2n s3p s3n outp outn vcm b3 b2 b1 b0 vdd vss
xrinp  inp  s1p  vss sky130_fd_pr__res_high_po w=1.41 l=30.10
xrinn  inn  s1n  vss sky130_fd_pr__res_high_po w=1.41 l=30.10
xr11p  o1p  s1n  vss sky130_fd_pr__res_high_po w=1.41 l=61.40
xr11n  o1n  s1p  vss sky130_fd_pr__res_high_po w=1.41 l=61.40
xr21p  o2p  s1n  vss sky130_fd_pr__res_high_po w=1.41 l=41.39
xr21n  o2n  s1p  vss sky130_fd_pr__res_high_po w=1.41 l=41.39
xc31p  s1p  outp b3 b2 b1 b0 vcm vdd vss lrc_bankc
xc31n  s1n  outn b3 b2 b1 b0 vcm vdd vss lrc_bankc
xr12p  o1p  s2p  vss sky130_fd_pr__res_high_po w=1.41 l=51.00
xr12n  o1n  s2n  vss sky130_fd_pr__res_high_po w=1.41 l=51.00
xr32p  outp s2n  vss sky130_fd_pr__res_high_po w=1.41 l=51.00
xr32n  outn s2p  vss sky130_fd_pr__res_high_po w=1.41 l=51.00
xr23p  o2p  s3p  vss sky130_fd_pr__res_high_po w=1.41 l=41.39
xr23n  o2n  s3n  vss sky130_fd_pr__res_high_po w=1.41 l=41.39
xr33p  outp s3n  vss sky130_fd_pr__res_high_po w=1.41 l=61.40
xr33n  outn s3p  vss sky130_fd_pr__res_high_po w=1.41 l=61.40
xc13p  s3p  o1p  b3 b2 b1 b0 vcm vdd vss lrc_bankc
xc13n  s3n  o1n  b3 b2 b1 b0 vcm vdd vss lrc_bankc
cw1p   s1p  vss 10f
cw1n   s1n  vss 10f
cw2p   s2p  vss 10f
cw2n   s2n  vss 10f
cw3p   s3p  vss 10f
cw3n   s3n  vss 10f
cwo1p  o1p  vss 30f
cwo1n  o1n  vss 30f
cwo2p  o2p  vss 30f
cwo2n  o2n  vss 30f
cwo3p  outp vss 30f
cwo3n  outn vss 30f
.ends ladder

* ----------------------------------------------------------------------------
* Integrator open at the op-amp outputs, follows cells/lrc_integrator.sp
* ----------------------------------------------------------------------------
.subckt int_open sump sumn ampp ampn outp outn b3 b2 b1 b0 vcm ib vdd vss
xamp   sump   sumn   ampp  ampn  cmc  ib   vdd  vss   lrc_opamp
xcmfb  outp   outn   vcm   cmc   ib   vdd  vss        lrc_cmfb
xrcp   sump   leadp  vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
xrcn   sumn   leadn  vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
xbankp leadp  outn   b3 b2 b1 b0  vcm  vdd  vss      lrc_bank
xbankn leadn  outp   b3 b2 b1 b0  vcm  vdd  vss      lrc_bank
cwsp   sump   vss 5f
cwsn   sumn   vss 5f
cwop   outp   vss 20f
cwon   outn   vss 20f
.ends int_open

* ----------------------------------------------------------------------------
* Rings, each with one open position
* ----------------------------------------------------------------------------
* mixer source 1 kOhm a side, next stage 10 kOhm and 1 pF, vcm through 100 Ohm
.subckt surround inp inn outp outn vcm ib1 ib2 ib3 vcmsrc
rsp    inp    vcm    1k
rsn    inn    vcm    1k
rlp    outp   vcm    10k
rln    outn   vcm    10k
clp    outp   vcm    1p
cln    outn   vcm    1p
rcm    vcmsrc vcm    100
ccm    vcm    0      10p
ib1    0      ib1    10u
ib2    0      ib2    10u
ib3    0      ib3    10u
.ends surround

.subckt ring1 ampp ampn outp outn sump sumn b3 b2 b1 b0 vcmsrc vdd vss
xopen  sump sumn ampp ampn outp outn b3 b2 b1 b0 vcm ib1 vdd vss int_open
xint2  s2p  s2n  o2p  o2n  b3 b2 b1 b0 vcm ib2 vdd vss lrc_integrator
xint3  s3p  s3n  o3p  o3n  b3 b2 b1 b0 vcm ib3 vdd vss lrc_integrator
xlad   inp  inn  sump sumn outp outn s2p s2n o2p o2n s3p s3n o3p o3n vcm b3 b2 b1 b0 vdd vss ladder
xsur   inp  inn  o3p  o3n  vcm  ib1 ib2 ib3 vcmsrc surround
.ends ring1

.subckt ring2 ampp ampn outp outn sump sumn b3 b2 b1 b0 vcmsrc vdd vss
xint1  s1p  s1n  o1p  o1n  b3 b2 b1 b0 vcm ib1 vdd vss lrc_integrator
xopen  sump sumn ampp ampn outp outn b3 b2 b1 b0 vcm ib2 vdd vss int_open
xint3  s3p  s3n  o3p  o3n  b3 b2 b1 b0 vcm ib3 vdd vss lrc_integrator
xlad   inp  inn  s1p s1n o1p o1n sump sumn outp outn s3p s3n o3p o3n vcm b3 b2 b1 b0 vdd vss ladder
xsur   inp  inn  o3p  o3n  vcm  ib1 ib2 ib3 vcmsrc surround
.ends ring2

.subckt ring3 ampp ampn outp outn sump sumn b3 b2 b1 b0 vcmsrc vdd vss
xint1  s1p  s1n  o1p  o1n  b3 b2 b1 b0 vcm ib1 vdd vss lrc_integrator
xint2  s2p  s2n  o2p  o2n  b3 b2 b1 b0 vcm ib2 vdd vss lrc_integrator
xopen  sump sumn ampp ampn outp outn b3 b2 b1 b0 vcm ib3 vdd vss int_open
xlad   inp  inn  s1p s1n o1p o1n s2p s2n o2p o2n sump sumn outp outn vcm b3 b2 b1 b0 vdd vss ladder
xsur   inp  inn  outp outn vcm  ib1 ib2 ib3 vcmsrc surround
.ends ring3

* ----------------------------------------------------------------------------
* Supplies, code and probes
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vcm    vcmsrc 0  {vdd/2}
vcode  bit    0  0

* loop n is the op-amp of position n
xring1 ap1 an1 op1 on1 sp1 sn1 bit bit bit bit vcmsrc vdd 0 ring1
vtp1   op1 ap1 dc 0 ac 0
vtn1   on1 an1 dc 0 ac 0
itp1   0 op1 dc 0 ac 0
itn1   0 on1 dc 0 ac 0

xring2 ap2 an2 op2 on2 sp2 sn2 bit bit bit bit vcmsrc vdd 0 ring2
vtp2   op2 ap2 dc 0 ac 0
vtn2   on2 an2 dc 0 ac 0
itp2   0 op2 dc 0 ac 0
itn2   0 on2 dc 0 ac 0

xring3 ap3 an3 op3 on3 sp3 sn3 bit bit bit bit vcmsrc vdd 0 ring3
vtp3   op3 ap3 dc 0 ac 0
vtn3   on3 an3 dc 0 ac 0
itp3   0 op3 dc 0 ac 0
itn3   0 on3 dc 0 ac 0

.csparam vdd_level = {vdd}

.control
save ap1 an1 op1 on1 vtp1#branch vtn1#branch ap2 an2 op2 on2 vtp2#branch vtn2#branch ap3 an3 op3 on3 vtp3#branch vtn3#branch

* code 0 then code 15, voltage then current injection
foreach level 0 $&vdd_level
  alter vcode dc = $level
  foreach n 1 2 3
    alter vtp$n acmag = 1
    alter vtn$n acmag = 1
    alter vtn$n acphase = 0
    alter itp$n acmag = 0
    alter itn$n acmag = 0
  end
  ac dec 20 1meg 5g
  foreach n 1 2 3
    alter vtp$n acmag = 0
    alter vtn$n acmag = 0
    alter itp$n acmag = 1
    alter itn$n acmag = 1
    alter itn$n acphase = 0
  end
  ac dec 20 1meg 5g
end

* loop gain, unity-gain frequency and margin, wrapped to one turn
setplot ac2
foreach n 1 2 3
  let tv = -(ac1.v(ap$n) + ac1.v(an$n))/(ac1.v(op$n) + ac1.v(on$n))
  let ia = (i(vtp$n) + i(vtn$n))/2
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb$n = db(t)
  let tph$n = 180/pi*cph(t)
  meas ac ugf$n when tdb$n=0 fall=last
  meas ac phase$n find tph$n at=ugf$n
  let pm$n = 180 + phase$n - 360*floor((phase$n + 360)/360)
end
setplot ac4
foreach n 1 2 3
  let tv = -(ac3.v(ap$n) + ac3.v(an$n))/(ac3.v(op$n) + ac3.v(on$n))
  let ia = (i(vtp$n) + i(vtn$n))/2
  let ti = ia/(1 - ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb$n = db(t)
  let tph$n = 180/pi*cph(t)
  meas ac ugf$n when tdb$n=0 fall=last
  meas ac phase$n find tph$n at=ugf$n
  let pm$n = 180 + phase$n - 360*floor((phase$n + 360)/360)
end

* least margin and unity-gain frequency of the six
let pm_deg = ac2.pm1
let ugf_least = ac2.ugf1
foreach n 1 2 3
  if ac2.pm$n < pm_deg
    let pm_deg = ac2.pm$n
  end
  if ac2.ugf$n < ugf_least
    let ugf_least = ac2.ugf$n
  end
  if ac4.pm$n < pm_deg
    let pm_deg = ac4.pm$n
  end
  if ac4.ugf$n < ugf_least
    let ugf_least = ac4.ugf$n
  end
end
let ugf_mhz = ugf_least/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
let pm_int1_code0 = ac2.pm1
let ugf_mhz_int1_code0 = ac2.ugf1/1e6
let pm_int1_code15 = ac4.pm1
let ugf_mhz_int1_code15 = ac4.ugf1/1e6
let pm_int2_code0 = ac2.pm2
let ugf_mhz_int2_code0 = ac2.ugf2/1e6
let pm_int2_code15 = ac4.pm2
let ugf_mhz_int2_code15 = ac4.ugf2/1e6
let pm_int3_code0 = ac2.pm3
let ugf_mhz_int3_code0 = ac2.ugf3/1e6
let pm_int3_code15 = ac4.pm3
let ugf_mhz_int3_code15 = ac4.ugf3/1e6
echo "pm_int1_code0 = $&pm_int1_code0"
echo "ugf_mhz_int1_code0 = $&ugf_mhz_int1_code0"
echo "pm_int1_code15 = $&pm_int1_code15"
echo "ugf_mhz_int1_code15 = $&ugf_mhz_int1_code15"
echo "pm_int2_code0 = $&pm_int2_code0"
echo "ugf_mhz_int2_code0 = $&ugf_mhz_int2_code0"
echo "pm_int2_code15 = $&pm_int2_code15"
echo "ugf_mhz_int2_code15 = $&ugf_mhz_int2_code15"
echo "pm_int3_code0 = $&pm_int3_code0"
echo "ugf_mhz_int3_code0 = $&ugf_mhz_int3_code0"
echo "pm_int3_code15 = $&pm_int3_code15"
echo "ugf_mhz_int3_code15 = $&ugf_mhz_int3_code15"
.endc

.end
