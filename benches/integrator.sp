lrc_integrator testbench: loaded op-amp gain and unity-gain frequency in the INT3 position
* ----------------------------------------------------------------------------
* integrator.sp : one integrator as INT3, code 6, AC
* ----------------------------------------------------------------------------
*
* INT3's neighbours are replaced by what they present at its pins, each
* returned to vcm: its input resistors from a 1 kOhm source, its loss
* resistors, the coupling bank into its summing nodes, and on its outputs the
* next stage, INT2's input resistors and the other coupling bank.

.include ../cells/lrc_bank.sp
.include ../cells/lrc_bias.sp

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vcmsrc vcms   0      {vdd/2}
rcm    vcms   vcm    100
ccm    vcm    0      10p
ven    en     0      {vdd}

xbias  en     ib     ib2    ib3    ibvi   vdd    0      lrc_bias
xl2    ib2    ib2    0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3    ib3    ib3    0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4    ibvi   ibvi   0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 6
vb3    b3     0      0
vb2    b2     0      {vdd}
vb1    b1     0      {vdd}
vb0    b0     0      0

* ----------------------------------------------------------------------------
* Integrator and its surroundings
* ----------------------------------------------------------------------------
vinp   srcp   0      dc {vdd/2} ac 0.5
vinn   srcn   0      dc {vdd/2} ac 0.5 180
rsrcp  srcp   inp    1k
rsrcn  srcn   inn    1k
xrip   inp    sump   0      sky130_fd_pr__res_high_po w=1.41 l=41.39   $ R1/1.47 from INT2
xrin   inn    sumn   0      sky130_fd_pr__res_high_po w=1.41 l=41.39
xrlp   outp   sumn   0      sky130_fd_pr__res_high_po w=1.41 l=61.40   $ R1, loss
xrln   outn   sump   0      sky130_fd_pr__res_high_po w=1.41 l=61.40
xccp   sump   vcm    b3 b2 b1 b0 vcm vdd 0 lrc_bankc                   $ C_c from INT1
xccn   sumn   vcm    b3 b2 b1 b0 vcm vdd 0 lrc_bankc

xint   sump   sumn   outp   outn   b3 b2 b1 b0 vcm ib vdd 0 lrc_integrator
xwell  vcm    vdd    lrc_bank_well

rlp    outp   vcm    10k                                               $ next stage
rln    outn   vcm    10k
clp    outp   vcm    1p
cln    outn   vcm    1p
xr2p   outp   vcm    0      sky130_fd_pr__res_high_po w=1.41 l=51.00   $ 1.47 R2 into INT2
xr2n   outn   vcm    0      sky130_fd_pr__res_high_po w=1.41 l=51.00
xcop   vcm    outp   b3 b2 b1 b0 vcm vdd 0 lrc_bankc                   $ C_c into INT1
xcon   vcm    outn   b3 b2 b1 b0 vcm vdd 0 lrc_bankc

.control
set num_threads=1
save outp outn sump sumn srcp srcn
ac dec 40 10 1g

* loaded gain at 10 Hz, and the frequency of unit gain from the source
let vout   = v(outp) - v(outn)
let vsum   = v(sump) - v(sumn)
let gain   = db(vout/(v(srcp) - v(srcn)))
let a0     = db(vout[0]/vsum[0])
meas ac ugf when gain=0 fall=1

let a0_db   = a0
let ugf_mhz = ugf/1e6
echo "a0_db   = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
