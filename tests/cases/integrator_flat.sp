* ----------------------------------------------------------------------------
* integrator_flat.sp : small flat integrator in the extracted form
* ----------------------------------------------------------------------------
*
* Nets keep the schematic's names with '/' turned into '_', and the ports are
* the schematic's. One input device is split in two fingers, one finger's
* gate sits on a piece of sumn as an RC extraction writes it, and the CMFB
* diode has its source and drain in the order an extraction may give them.

.subckt lrc_integrator sump sumn outp outn b3 b2 b1 b0 vcm ib vdd vss
X0 xamp_casp sump xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 as=5.8 pd=33.16 ps=41.45 w=32 l=1
X1 xamp_casp sump xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 as=5.8 pd=33.16 ps=41.45 w=32 l=1
X2 xamp_casn sumn xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 as=5.8 pd=33.16 ps=41.45 w=32 l=1
X3 xamp_casn sumn__1 xamp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 as=5.8 pd=33.16 ps=41.45 w=32 l=1
R0 sumn sumn__1 12.5
X4 xamp_firstp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 as=5.8 pd=20.58 ps=41.16 w=20 l=2
X5 xamp_firstn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 as=5.8 pd=20.58 ps=41.16 w=20 l=2
X6 vdd cmc cmc vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 as=2.9 pd=20.58 ps=20.58 w=10 l=2
X7 cmc xcmfb_sense xcmfb_srcs vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 as=2.32 pd=16.58 ps=16.58 w=8 l=1
M8 outp xamp_firstp vdd vdd sky130_fd_pr__pfet_01v8 ad=5.22 as=6.52 pd=38.32 ps=47.9 w=36 l=0.18
X9 sump leadp vss sky130_fd_pr__res_high_po w=5.73 l=2.24
X10 leadp outn sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75 m=15
C0 sump vss 4.1f
C1 cmc xamp_firstp 0.8f
C2 sumn xamp_casn 0.3f
.ends lrc_integrator
