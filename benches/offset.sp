lrc_filter testbench: differential output offset at the operating point
* ----------------------------------------------------------------------------
* offset.sp : filter output offset with the inputs at vcm
* ----------------------------------------------------------------------------

.param code = 6

.include ../cells/lrc_filter.sp

* supplies and common mode
vdd    vdd   0     {vdd}
vcmsrc vcms  0     {vdd/2}
rcm    vcms  vcm   100
ccm    vcm   0     10p

* mixer output at rest, 1 kOhm each side
vinp   srcp  0     {vdd/2}
vinn   srcn  0     {vdd/2}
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
op

* an output common mode far from vcm means no valid operating point
let cmerr = abs((v(outp) + v(outn))/2 - v(vcm))
if cmerr > 0.1
  echo "error: output common mode off vcm, no valid operating point"
  quit 1
end

let vos_mv = (v(outp) - v(outn))*1e3
print vos_mv
.endc
.end
