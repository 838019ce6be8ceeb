* three fingers of one device, one drawn mirrored, a dummy, a resistor and its dummy
.subckt pair a b out tail vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 tail a out vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5 l=0.15
X2 out a tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15
X3 out b tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X4 out a tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=0.15
X6 out vss vss sky130_fd_pr__res_high_po_5p73 l=6.3
X7 vss vss vss sky130_fd_pr__res_high_po_5p73 l=6.3
Cw0 out vss 1e-15
.ends pair
