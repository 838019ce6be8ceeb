.subckt tia_buffer inp inn outp outn vbn vdd vss

* tail
* 110 fingers of the constant-gm reference device for 5.2 mA, which holds the supply power under 27 mW at ff_hot, where the reference runs 50% above tt
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=396 l=0.3 nf=110 ad=57.75 as=57.75 pd=430.4 ps=430.4

* pair
* 100 um at 26 uA/um for A3 near 0.66 into 25 ohm a side
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* back termination
* four 200 ohm in parallel a side, because the heads of a single resistor already exceed 50 ohm
xrp1 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrp2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrp3 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrp4 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrn1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrn2 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrn3 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrn4 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
.ends
