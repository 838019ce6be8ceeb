.subckt lim_bias iref vbg vbo vdd vss

* constant-gm reference
* xmc2 is four times xmc1 and 1.9 kohm sets 50 uA at tt, at l 0.3 like the gain-stage tails that copy xmc1
xmc1 vbg vbg vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmc2 nb vbg ns vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.3 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=7
xmc3 vbg nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmc4 nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* start-up
* kick is pulled up by a weak long pfet and pulled down by xms2 once vbg has risen
xms1 nb kick vbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 kick vbg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* iref diode
* l 0.5 like the pre-driver and output tails that copy it, 25 uA/um
* the gate is closed through 200 ohm, so vbo is a port of its own and the tails' gate capacitance sees a filter
xmo iref vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref vbo vss sky130_fd_pr__res_high_po_5p73 l=2.26
.ends
