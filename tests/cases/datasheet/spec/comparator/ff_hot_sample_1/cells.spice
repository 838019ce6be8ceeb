* The cells of bench comparator
* comparator
.subckt comparator inp inn clk swap test q vdd vss
xswn inn swap n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends comparator

