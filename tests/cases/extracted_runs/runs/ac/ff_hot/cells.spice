* cells
.subckt tia_post inp inn outp outn vbn vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=18
X1  outp inn tail vss sky130_fd_pr__nfet_01v8  w=78 l=0.5 nf=18
C0 outp vss 4.1f
.ends
.subckt idac a b
r1 a b 1k
.ends
