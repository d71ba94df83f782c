* lrc_small, extracted by Magic
.subckt lrc_small a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=10 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=7 pd=16 as=11 ps=20 w=10 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10.75 w=10.75
X6 b a sky130_fd_pr__cap_mim_m3_1 l=10.75 w=10.75
X7 a b sky130_fd_pr__cap_mim_m3_1 l=10.75 w=10.75
X8 a net_1 vss sky130_fd_pr__res_high_po_0p35 l=15
X9 net_1 b vss sky130_fd_pr__res_high_po_0p35 l=15
Cw0 a vss 1.5e-15
Cw1 a b 2e-16
.ends lrc_small
