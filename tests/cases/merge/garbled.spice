.subckt pair a out tail vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=five l=0.15
.ends pair
