* ----------------------------------------------------------------------------
* integrator_hier.sp : small hierarchical integrator in the schematic form
* ----------------------------------------------------------------------------

.subckt amp inp inn outp outn cmc vdd vss
xm1 casp inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xm2 casn inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xm5 casp cmc  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xm6 casn cmc  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xm7 outp casp vdd  vdd sky130_fd_pr__pfet_01v8 w=36 l=0.18
xm8 outn casn vdd  vdd sky130_fd_pr__pfet_01v8 w=36 l=0.18
cwc cmc vss 3f
.ends amp

.subckt cmfb outp outn vcm cmc vdd vss
xrsp outp sense vss sky130_fd_pr__res_high_po w=0.35 l=60
xrsn outn sense vss sky130_fd_pr__res_high_po w=0.35 l=60
xm1  cmc  sense vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xm3  cmc  cmc   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
.ends cmfb

.subckt bank sum out b vdd vss scale=1
xsw  sum  b   x   vss sky130_fd_pr__nfet_01v8 w={20*scale} l=0.15
xc   x    out sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
.ends bank

.subckt lrc_integrator sump sumn outp outn b vcm vdd vss
xamp   sump sumn outp outn cmc vdd vss amp
xcmfb  outp outn vcm  cmc  vdd vss     cmfb
xbankp sump outn b vdd vss bank scale=2
xbankn sumn outp b vdd vss bank scale=2
.ends lrc_integrator

.subckt other a b vdd vss
xamp a b c d e vdd vss amp
.ends other
