* The cells of bench post_ac
* tia_post, extracted by Magic
.subckt tia_post inp inn outp outn vbn vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=77.94 l=0.5 nf=18
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=154.8 l=0.3 nf=43
Cw0 inn inp 1.27e-15
.ends tia_post

