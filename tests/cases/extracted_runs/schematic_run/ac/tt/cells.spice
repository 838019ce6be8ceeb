.subckt tia_post inp inn outp outn vbn vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=18
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=18
.ends
