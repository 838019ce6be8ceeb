.subckt tia_input inp inn fbp fbn o1p o1n snkp snkn ibin vdd vss
X0 o1p inp tail vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=5 l=0.15
.ends
