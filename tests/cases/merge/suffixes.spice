* two fingers whose perimeters Magic wrote with a scale suffix
.subckt wide a out tail vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=72.5 pd=1.08616k as=80 ps=1.2k w=500 l=0.15
X1 out a tail vss sky130_fd_pr__nfet_01v8 ad=72.5 pd=1.08616k as=80 ps=1.2k w=500 l=0.15
.ends wide
