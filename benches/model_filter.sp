lrc_filter_va testbench: AC response of the model at a fixed code
* ----------------------------------------------------------------------------
* model_filter.sp : model corner, ripple and attenuation at one code
* ----------------------------------------------------------------------------
*
* The surroundings are those of filter.sp. model/model_bench.py sets the
* parameters below from its block runs at the same corner.

.param code    = 6
.param a0      = 1000
.param gbw     = 80e6
.param rspread = 1
.param cspread = 1

.model lrc_va lrc_filter_va code={code} a0={a0} gbw={gbw} rspread={rspread} cspread={cspread} vcm={vdd/2}

* supplies and common mode
vcmsrc vcms  0     {vdd/2}
rcm    vcms  vcm   100
ccm    vcm   0     10p

* mixer output, 1 kOhm each side
vinp   srcp  0     dc {vdd/2} ac 0.5
vinn   srcn  0     dc {vdd/2} ac 0.5 180
rsrcp  srcp  inp   1k
rsrcn  srcn  inn   1k

ndut   inp   inn   outp  outn  lrc_va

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
let gmax     = nomeas
let gmin     = nomeas
let g8       = nomeas
let f3       = nomeas

let gout  = db(v(outp) - v(outn))

meas ac g0      find gout  at=10k
meas ac gmax    max  gout  from=10k to=3.2meg
meas ac gmin    min  gout  from=10k to=3.2meg
meas ac g8      find gout  at=8meg
let target = g0 - 3
meas ac f3      when gout=$&target fall=1

if (g0 <= nomeas) | (gmax <= nomeas) | (gmin <= nomeas) | (g8 <= nomeas) | (f3 <= 0)
  echo "error: a model measure failed"
  quit 1
end

let f3db_mhz  = f3/1e6
let ripple_db = gmax - gmin
let atten8_db = g0 - g8
print f3db_mhz ripple_db atten8_db
.endc
.end
