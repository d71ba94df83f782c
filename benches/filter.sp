lrc_filter testbench: AC response at a fixed code
* ----------------------------------------------------------------------------
* filter.sp : filter corner, ripple and attenuation at one code
* ----------------------------------------------------------------------------

.param code = 6

.include ../cells/lrc_filter.sp

* supplies and common mode
vdd    vdd   0     {vdd}
vcmsrc vcms  0     {vdd/2}
rcm    vcms  vcm   100
ccm    vcm   0     10p

* mixer output, 1 kOhm each side
vinp   srcp  0     dc {vdd/2} ac 0.5
vinn   srcn  0     dc {vdd/2} ac 0.5 180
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
save inp inn outp outn
ac dec 200 10k 30meg

* unmeasured values stay below the floor and stop the run
let nomeas   = -1e30
let g0       = nomeas
let g100k    = nomeas
let gin100k  = nomeas
let ph100k   = nomeas
let gmax     = nomeas
let gmin     = nomeas
let g8       = nomeas
let f3       = nomeas

let gout  = db(v(outp) - v(outn))
let gin   = db(v(inp) - v(inn))
let phout = 180/pi*cph(v(outp) - v(outn))

meas ac g0      find gout  at=10k
meas ac g100k   find gout  at=100k
meas ac gin100k find gin   at=100k
meas ac ph100k  find phout at=100k
meas ac gmax    max  gout  from=10k to=3.2meg
meas ac gmin    min  gout  from=10k to=3.2meg
meas ac g8      find gout  at=8meg
let target = g0 - 3
meas ac f3      when gout=$&target fall=1

if (g0 <= nomeas) | (g100k <= nomeas) | (gin100k <= nomeas) | (gmax <= nomeas) | (gmin <= nomeas) | (g8 <= nomeas) | (ph100k <= nomeas) | (f3 <= 0)
  echo "error: a filter measure failed"
  quit 1
end

let f3db_mhz  = f3/1e6
let ripple_db = gmax - gmin
let atten8_db = g0 - g8
let gain_db   = g100k - gin100k
let phase_deg = ph100k
print f3db_mhz ripple_db atten8_db gain_db phase_deg
.endc
.end
