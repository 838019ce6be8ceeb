.subckt lim_bias iref vbg vbo vdd vss

* constant-gm reference
* every gain-stage tail copies xmc1, so its mismatch against xmc2 and the tails moves every stage together
* l 1.2 and the 1:16 ratio hold a tail to 2.5% (one sigma), where l 0.3 and 1:4 gave 12%
* xmc2 is sixteen units of xmc1 and 3 kohm sets 47 uA at tt
xmc1 vbg vbg vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=1.2 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96
xmc2 nb vbg ns vss sky130_fd_pr__nfet_01v8 w=230.4 l=1.2 nf=32 ad=33.408 as=35.496 pd=239.68 ps=254.66
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=12
* a 1% error in this mirror moves the tails by 1.7%, so it is long
xmc3 vbg nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmc4 nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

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
