limner-rc calibration with the bank switch wells in place
* ----------------------------------------------------------------------------
* cal_wells.sp : the cal bench with every isolated p-well junction
* ----------------------------------------------------------------------------
*
* The cal bench, with the pw2dn junctions of the bank switches' wells on vcm
* and vdd: one lrc_bank_well for each integrator and the estimated well of
* each coupling bank.

.include ../cells/lrc_search_rtl.sp
.include top_fixture.sp

* ngspice drops trtol to 1 whenever XSPICE devices are present. The search
* runs as RTL here, with no kit flop whose edge a long step could lose, so
* the default is restored.
.option xtrtol=7

* KLU lost the operating point of some mismatch samples at ss_cold, where
* the default solver, with its stronger pivoting, converges in gmin stepping.
.option sparse

* ----------------------------------------------------------------------------
* Wells
* ----------------------------------------------------------------------------
xwell1  vcm vdd lrc_bank_well
xwell2  vcm vdd lrc_bank_well
xwell3  vcm vdd lrc_bank_well
xwellc1 vcm vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50
xwellc2 vcm vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50
xwellc3 vcm vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50
xwellc4 vcm vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50

.include cal_run.sp

.end
