small fixture: two integrators in a ladder around one op-amp bias
* ----------------------------------------------------------------------------
* loop_fixture.sp : two-integrator fixture for the loop bench tests
* ----------------------------------------------------------------------------

.subckt ladder inp inn outp outn vcm b vdd vss
xint1  s1p s1n o1p  o1n  b vcm vdd vss lrc_integrator
xint2  s2p s2n outp outn b vcm vdd vss lrc_integrator
r1p    inp s1p 10k
r1n    inn s1n 10k
r2p    o1p s2p 10k
r2n    o1n s2n 10k
.ends ladder

vdd    vdd   0   {vdd}
vcode  bit   0   0
xdut   inp   inn  outp outn vcm bit vdd 0 ladder
rlp    outp  vcm  10k
