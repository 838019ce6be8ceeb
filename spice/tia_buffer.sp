.subckt tia_buffer inp inn outp outn vbn vdd vss

* tail
* 169 fingers of the constant-gm reference device for 8 mA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=608.4 l=0.3 nf=169 ad=88.74 as=88.74 pd=661.3 ps=661.3

* pair
* 100 um at 40 uA/um (gm/id about 8) for A3 near 0.8 into 25 ohm a side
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
