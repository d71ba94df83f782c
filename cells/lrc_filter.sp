* ----------------------------------------------------------------------------
* lrc_filter.sp : third-order elliptic active-RC leapfrog ladder
* ----------------------------------------------------------------------------
*
* A source on an integrator's sump side reaches its outp non-inverted, so a
* straight pair (p to sump, n to sumn) adds and a crossed pair subtracts.
* Node 2 (int2) is scaled by 1/1.47: its input resistors are 1.47 times and
* its output resistors 1/1.47 times the unscaled ladder values. Every ladder
* resistor is res_high_po 1.41 um wide, which keeps its mismatch near 0.2 %
* and its distributed poly capacitance under 10 fF, so the ladder adds no
* excess phase at the corner. The ladder is 0.936 of the prototype's values,
* not the plan's 0.963, so that the calibrated corner of the filter with the
* extracted integrator sits near 4.0 MHz at every corner; the replica's R_rep
* keeps the unscaled R1. lrc_bank.sp is included again for the coupling banks,
* because an extracted integrator need not bring it along.

.include lrc_bank.sp

.subckt lrc_filter inp inn outp outn vcm b3 b2 b1 b0 ib1 ib2 ib3 vdd vss

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
xint1  s1p s1n o1p  o1n  b3 b2 b1 b0 vcm ib1 vdd vss lrc_integrator
xint2  s2p s2n o2p  o2n  b3 b2 b1 b0 vcm ib2 vdd vss lrc_integrator
xint3  s3p s3n outp outn b3 b2 b1 b0 vcm ib3 vdd vss lrc_integrator

* The bank switches' isolated p-wells (lrc_bank_well) are not placed here.
* The kit's pw2dn model carries a series resistance of about 1 nOhm, whose
* inner node made every transient about six times slower (cal at tt, 177 s
* against 43 s), while the wells' 2.3 pF on vcm moved the corner by 0.007 %
* and the ripple by 0.002 dB. benches/cal_wells.sp runs the calibration with
* them in place.

* ----------------------------------------------------------------------------
* Into int1
* ----------------------------------------------------------------------------
xrinp  inp  s1p  vss sky130_fd_pr__res_high_po w=1.41 l=29.23   $ R_in 7.01 kOhm, R1/2 for 0 dB
xrinn  inn  s1n  vss sky130_fd_pr__res_high_po w=1.41 l=29.23
xr11p  o1p  s1n  vss sky130_fd_pr__res_high_po w=1.41 l=59.65   $ R1 14.02 kOhm, source termination
xr11n  o1n  s1p  vss sky130_fd_pr__res_high_po w=1.41 l=59.65
xr21p  o2p  s1n  vss sky130_fd_pr__res_high_po w=1.41 l=40.20   $ R1/1.47, 9.54 kOhm
xr21n  o2n  s1p  vss sky130_fd_pr__res_high_po w=1.41 l=40.20
xc31p  s1p  outp b3 b2 b1 b0 vcm vdd vss lrc_bankc              $ C_c from int3
xc31n  s1n  outn b3 b2 b1 b0 vcm vdd vss lrc_bankc

* ----------------------------------------------------------------------------
* Into int2
* ----------------------------------------------------------------------------
xr12p  o1p  s2p  vss sky130_fd_pr__res_high_po w=1.41 l=49.53   $ 1.47 R2, 11.69 kOhm
xr12n  o1n  s2n  vss sky130_fd_pr__res_high_po w=1.41 l=49.53
xr32p  outp s2n  vss sky130_fd_pr__res_high_po w=1.41 l=49.53
xr32n  outn s2p  vss sky130_fd_pr__res_high_po w=1.41 l=49.53

* ----------------------------------------------------------------------------
* Into int3
* ----------------------------------------------------------------------------
xr23p  o2p  s3p  vss sky130_fd_pr__res_high_po w=1.41 l=40.20   $ R1/1.47
xr23n  o2n  s3n  vss sky130_fd_pr__res_high_po w=1.41 l=40.20
xr33p  outp s3n  vss sky130_fd_pr__res_high_po w=1.41 l=59.65   $ R1, load termination
xr33n  outn s3p  vss sky130_fd_pr__res_high_po w=1.41 l=59.65
xc13p  s3p  o1p  b3 b2 b1 b0 vcm vdd vss lrc_bankc              $ C_c from int1
xc13n  s3n  o1n  b3 b2 b1 b0 vcm vdd vss lrc_bankc

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw1p   s1p  vss 10f    $ summing nodes, four branches each
cw1n   s1n  vss 10f
cw2p   s2p  vss 10f
cw2n   s2n  vss 10f
cw3p   s3p  vss 10f
cw3n   s3n  vss 10f
cwo1p  o1p  vss 30f    $ outputs, runs to three stages
cwo1n  o1n  vss 30f
cwo2p  o2p  vss 30f
cwo2n  o2n  vss 30f
cwo3p  outp vss 30f
cwo3n  outn vss 30f

.ends lrc_filter
