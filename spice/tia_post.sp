.subckt tia_post inp inn outp outn vbn vdd vss

* tail
* 43 fingers of the constant-gm reference device for 2 mA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=154.8 l=0.3 nf=43 ad=22.968 as=22.968 pd=171.16 ps=171.16

* pair
* 26 um at 38 uA/um (gm/id about 8) keeps the load on stage 1 small
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=5.027 pd=27.74 ps=36.987
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=5.027 pd=27.74 ps=36.987

* loads
* 355 ohm for A2 near 2.5, with the pole above 2.5 GHz on the buffer's input
xrp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5
xrn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5
.ends
