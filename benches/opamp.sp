lrc_opamp testbench: open-loop gain, loop gain and supply current in an INT3 copy
* ----------------------------------------------------------------------------
* opamp.sp : op-amp and CMFB loop gains at the worst load
* ----------------------------------------------------------------------------
*
* Both loops are broken at the op-amp outputs with a Tian probe (a 0 V source
* and an injected current a side), so the CMFB sense sits on the load side.
* The differential and common-mode runs use symmetric stimulus, so each pair
* of runs sees one loop alone.

.include ../cells/lrc_opamp.sp
.include ../cells/lrc_cmfb.sp
.include ../cells/lrc_bank.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddb   vddb   0  {vdd}
vcm    vcms   0  {vdd/2}
rcm    vcms   vcm  100
ccm    vcm    0  10p
iib    0      ib 10u
vb3    b3     0  0
vb2    b2     0  0
vb1    b1     0  0
vb0    b0     0  0

* ----------------------------------------------------------------------------
* Integrator copy, follows cells/lrc_integrator.sp
* ----------------------------------------------------------------------------
xamp   sump   sumn   ampp  ampn  cmc  ib   vdd  0               lrc_opamp
xcmfb  outp   outn   vcm   cmc   ib   vdd  0                    lrc_cmfb
xrcp   sump   leadp  0     sky130_fd_pr__res_high_po w=5.73 l=2.24
xrcn   sumn   leadn  0     sky130_fd_pr__res_high_po w=5.73 l=2.24
xbankp leadp  outn   b3 b2 b1 b0  vcm  vddb  0                  lrc_bank
xbankn leadn  outp   b3 b2 b1 b0  vcm  vddb  0                  lrc_bank
cwsp   sump   0 5f
cwsn   sumn   0 5f
cwop   outp   0 20f
cwon   outn   0 20f

* ----------------------------------------------------------------------------
* Tian probes
* ----------------------------------------------------------------------------
vtp    outp   ampp   dc 0 ac 0
vtn    outn   ampn   dc 0 ac 0
itp    0      outp   dc 0 ac 0
itn    0      outn   dc 0 ac 0

* ----------------------------------------------------------------------------
* INT3 surroundings
* ----------------------------------------------------------------------------
* The loss resistor closes the loop at DC. With the output load it gives
* 3.6 kOhm and 2.5 pF a side.
xrlp   outn   sump   0     sky130_fd_pr__res_high_po w=1.41 l=61.40   $ R1, loss
xrln   outp   sumn   0     sky130_fd_pr__res_high_po w=1.41 l=61.40
xrip   vcm    sump   0     sky130_fd_pr__res_high_po w=1.41 l=41.39   $ R1/1.47, from INT2
xrin   vcm    sumn   0     sky130_fd_pr__res_high_po w=1.41 l=41.39
rlp    outp   vcm    4.8k
rln    outn   vcm    4.8k
clp    outp   vcm    2.5p
cln    outn   vcm    2.5p

.control
save ampp ampn outp outn sump sumn vtp#branch vtn#branch vdd#branch

* supply current
op
let idd = -i(vdd)
let idd_ma_v = idd*1e3

* differential loop, voltage then current
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 40 1 10g

* common-mode loop, voltage then current
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 40 1 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 0
ac dec 40 1 10g

* differential loop gain
setplot ac2
let tv   = -(ac1.v(ampp) - ac1.v(ampn))/(ac1.v(outp) - ac1.v(outn))
let ia   = (i(vtp) - i(vtn))/2
let ti   = ia/(1 - ia)
let t    = (tv*ti - 1)/(tv + ti + 2)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
let beta = (ac1.v(sump) - ac1.v(sumn))/(ac1.v(outp) - ac1.v(outn))
let a0   = db(t[0]/beta[0])
meas ac dm_ugf when tdb=0 fall=last
meas ac dm_phase find tph at=dm_ugf

* common-mode loop gain
setplot ac4
let tv   = -(ac3.v(ampp) + ac3.v(ampn))/(ac3.v(outp) + ac3.v(outn))
let ia   = (i(vtp) + i(vtn))/2
let ti   = ia/(1 - ia)
let t    = (tv*ti - 1)/(tv + ti + 2)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
meas ac cm_ugf when tdb=0 fall=last
meas ac cm_phase find tph at=cm_ugf

let gbw_mhz   = ac2.dm_ugf/1e6
let pm_deg    = 180 + ac2.dm_phase - 360*floor((ac2.dm_phase + 360)/360)
let cm_ugf    = ac4.cm_ugf/1e6
let cm_pm_deg = 180 + ac4.cm_phase - 360*floor((ac4.cm_phase + 360)/360)
let a0_db     = ac2.a0
let idd_ma    = op1.idd_ma_v
echo "a0_db      = $&a0_db"
echo "gbw_mhz    = $&gbw_mhz"
echo "pm_deg     = $&pm_deg"
echo "cm_ugf_mhz = $&cm_ugf"
echo "cm_pm_deg  = $&cm_pm_deg"
echo "idd_ma     = $&idd_ma"
.endc

.end
