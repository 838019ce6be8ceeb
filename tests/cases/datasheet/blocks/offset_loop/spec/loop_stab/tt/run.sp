loop_stab bench of offset_loop
.option seed=1
.include cells.spice
* bias
.subckt bias iref vbn ibin ibota ibdac vdd vss
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4
.ends bias

* tia_input
.subckt tia_input inp inn fbp fbn o1p o1n snkp snkn ibin vdd vss
xmt tail ibin vss vss sky130_fd_pr__nfet_01v8 w=252 l=0.5 nf=56
xm1a o1n inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
xrdp vdd o1p vss sky130_fd_pr__res_high_po_5p73 l=6.3
.ends tia_input

* tia_post
.subckt tia_post inp inn outp outn vbn vdd vss
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=154.8 l=0.3 nf=43
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=77.94 l=0.5 nf=18
.ends tia_post

* tia_buffer
.subckt tia_buffer inp inn outp outn vbn vdd vss
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.3 nf=60
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40
.ends tia_buffer

xbias iref vbn ibin ibota ibdac vdd 0 bias
xin inp inn inp inn o1p o1n snkp snkn ibin vdd 0 tia_input
xpost o1p o1n o2p o2n vbn vdd 0 tia_post
xbuf o2p o2n outp outn vbn vdd 0 tia_buffer
xloop outp outn snkp snkn test ibota vdd 0 offset_loop
.end
