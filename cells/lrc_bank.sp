* ----------------------------------------------------------------------------
* lrc_bank.sp : 4-bit switched MIM capacitor banks
* ----------------------------------------------------------------------------
*
* The MIM top plate (c0) is the free plate and the bottom plate (c1, metal3)
* sits on out, so the bottom-plate parasitic loads the op-amp output and never
* the switch node. An m group of units shares one mismatch draw, and mult
* shrinks that draw to the spread of m separate units.

* ----------------------------------------------------------------------------
* Integrating bank, one side
* ----------------------------------------------------------------------------

.subckt lrc_bank sum out b3 b2 b1 b0 vcm vdd vss

* fixed part, 15 units
xcf   sum out sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75 mult=15 m=15   $ 3.564 pF, puts ss_hot on code 1 and ss_cold on 2

* switched units
xc0   x0  out sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75               $ unit 237.6 fF, (w+dw)^2 x 2 fF/um2
xc1   x1  out sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75 mult=2 m=2
xc2   x2  out sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75 mult=4 m=4
xc3   x3  out sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75 mult=8 m=8

xbit0 sum out x0 b0 vcm vdd vss lrc_bank_switch scale=1 fingers=2
xbit1 sum out x1 b1 vcm vdd vss lrc_bank_switch scale=2 fingers=4
xbit2 sum out x2 b2 vcm vdd vss lrc_bank_switch scale=4 fingers=8
xbit3 sum out x3 b3 vcm vdd vss lrc_bank_switch scale=8 fingers=16

* The switches' isolated p-well (on vcm) meets the deep n-well (on vdd) in a
* pw2dn junction. Magic extracts no device for that junction, which is
* lrc_bank_well below (see lrc_filter.sp for where it is simulated).
.ends lrc_bank

* ----------------------------------------------------------------------------
* Isolated p-well of the integrator's bank switches
* ----------------------------------------------------------------------------
*
* The kit's diode takes its area in um2 and its perimeter in um. Both are the
* drawn well's, as layout/lrc_integrator.py prints them, and give about
* 0.75 pF at 0.9 V reverse (tt) with no measurable reverse current. An area
* given in m2 is what once made this diode appear to leak tens of uA.

.subckt lrc_bank_well vcm vdd
xdw   vcm vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=2328.9 perim=326.0   $ 147.16 x 15.82 um, both sides' switches
.ends lrc_bank_well

* ----------------------------------------------------------------------------
* Coupling bank, one side
* ----------------------------------------------------------------------------
*
* Same code as the integrating banks, every capacitor and switch scaled by
* 0.1254 so that the coupling ratio holds at every code.

.subckt lrc_bankc sum out b3 b2 b1 b0 vcm vdd vss

* fixed part, 15 units
xcf   sum out sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 mult=15 m=15     $ 447 fF

* switched units
xc0   x0  out sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71                 $ 29.8 fF, 0.1254 x unit
xc1   x1  out sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 mult=2 m=2
xc2   x2  out sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 mult=4 m=4
xc3   x3  out sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 mult=8 m=8

xbit0 sum out x0 b0 vcm vdd vss lrc_bank_switch scale=0.125 fingers=1
xbit1 sum out x1 b1 vcm vdd vss lrc_bank_switch scale=0.25 fingers=1
xbit2 sum out x2 b2 vcm vdd vss lrc_bank_switch scale=0.5 fingers=1
xbit3 sum out x3 b3 vcm vdd vss lrc_bank_switch scale=1 fingers=2

* The isolated p-well (about 150 um2 and 50 um) is simulated as the
* integrator's is, in benches/cal_wells.sp.

* estimated loads
cbp   out vss 30f                                                    $ 30 bottom plates
cws   sum vss 5f                                                     $ wire
cwo   out vss 5f                                                     $ wire
cwx0  x0  vss 2f                                                     $ switch nodes
cwx1  x1  vss 2f
cwx2  x2  vss 2f
cwx3  x3  vss 2f
.ends lrc_bankc

* ----------------------------------------------------------------------------
* Bit switch, complement switch and bit buffers
* ----------------------------------------------------------------------------
*
* The switch body is the isolated p-well on vcm, so its threshold carries no
* body effect at vcm = 0.81 V and a 1.62 V gate. scale is the bit weight in
* units of 20 um of switch width. Sizes are written out on each device, with
* no .param line, because ngspice breaks a redefined subcircuit that holds
* one and the filter includes this file beside the integrator.

.subckt lrc_bank_switch sum out x b vcm vdd vss scale=1 fingers=2

* bit buffers
xn1   bn   b    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ light load on the logic pin
xp1   bn   b    vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2   bp   bn   vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives up to 160 um of switch gate, DC only
xp2   bp   bn   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit switch, drain on sum to keep the summing node light
xsw   sum  bp   x   vcm sky130_fd_pr__nfet_01v8 w={20*scale} l=0.15 nf={fingers}
+     ad={floor((fingers+1)/2)*20*scale/fingers*0.29} pd={2*floor((fingers+1)/2)*(20*scale/fingers+0.29)}
+     as={floor((fingers+2)/2)*20*scale/fingers*0.29} ps={2*floor((fingers+2)/2)*(20*scale/fingers+0.29)}   $ 20 um a unit, 0.2 ns at ss_cold with 25 % to spare

* complement switch, a transmission gate because out swings about vcm
xcn   x    bn   out vcm sky130_fd_pr__nfet_01v8 w={max(0.42, 0.5*scale)} l=0.15
+     ad={max(0.42, 0.5*scale)*0.29} as={max(0.42, 0.5*scale)*0.29}
+     pd={2*(max(0.42, 0.5*scale)+0.29)} ps={2*(max(0.42, 0.5*scale)+0.29)}   $ only the switch-node parasitic to move
xcp   x    bp   out vdd sky130_fd_pr__pfet_01v8 w={max(0.42, scale)} l=0.15
+     ad={max(0.42, scale)*0.29} as={max(0.42, scale)*0.29}
+     pd={2*(max(0.42, scale)+0.29)} ps={2*(max(0.42, scale)+0.29)}
.ends lrc_bank_switch
