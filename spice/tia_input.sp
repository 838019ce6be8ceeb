.subckt tia_input inp inn fbp fbn o1p o1n snkp snkn ibin vdd vss

* tail mirror
* 4.5 um fingers at l 0.5, 56 in the tail against 2 in the diode for 1.4 mA from 50 uA
xmd ibin ibin vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmt tail ibin vss vss sky130_fd_pr__nfet_01v8 w=252 l=0.5 nf=56 ad=36.54 as=37.845 pd=268.24 ps=277.82

* input pair
* 100 um a side at 7 uA/um (gm/id about 15), two halves a side for the common-centroid layout
xm1a o1n inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm1b o1n inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm2a o1p inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm2b o1p inn tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* loads
* 430 ohm keeps the dark output above 1.24 V at ss_hot with A1 near 3.5
xrdp vdd o1p vss sky130_fd_pr__res_high_po_5p73 l=6.3
xrdn vdd o1n vss sky130_fd_pr__res_high_po_5p73 l=6.3

* feedback
* the input ends leave the cell as fbp and fbn, so the stability bench can break the loop there
* 1.45 kohm for Z1 near 1.1 kohm, drawn 5.73 um wide so that the sink bias does not turn RF mismatch into offset
xrfp fbp o1n vss sky130_fd_pr__res_high_po_5p73 l=24.3
xrfn fbn o1p vss sky130_fd_pr__res_high_po_5p73 l=24.3

* offset sinks
* ten times the loop's replica at its W/L, 20 um2 each, since their mismatch in test mode is open-loop offset at the input
xmsp inp snkp sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsn inn snkn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 2.4 kohm of degeneration as four 1.41 um resistors of l 40.4 in parallel, 17 times the area of one at l 9.2,
* since their mismatch led the sinks' share of the open-loop offset
xrsp0 sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsp1 sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsp2 sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsp3 sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsn0 sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsn1 sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsn2 sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
xrsn3 sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=40.4
.ends
