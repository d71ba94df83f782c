* ----------------------------------------------------------------------------
* lrc_integrator.sp : differential inverting integrator, the drawn core
* ----------------------------------------------------------------------------

.include lrc_opamp.sp
.include lrc_cmfb.sp
.include lrc_bank.sp

.subckt lrc_integrator sump sumn outp outn b3 b2 b1 b0 vcm ib vdd vss

xamp   sump   sumn   outp  outn  cmc  ib   vdd  vss               lrc_opamp
xcmfb  outp   outn   vcm   cmc   ib   vdd  vss                    lrc_cmfb

* ----------------------------------------------------------------------------
* Phase lead and banks
* ----------------------------------------------------------------------------
xrcp   sump   leadp  vss   sky130_fd_pr__res_high_po w=5.73 l=5.12    $ R_c, 360 Ohm, for the op-amps' 80 to 120 MHz in place
xrcn   sumn   leadn  vss   sky130_fd_pr__res_high_po w=5.73 l=5.12
xbankp leadp  outn   b3 b2 b1 b0  vcm  vdd  vss                  lrc_bank
xbankn leadn  outp   b3 b2 b1 b0  vcm  vdd  vss                  lrc_bank

.ends lrc_integrator
