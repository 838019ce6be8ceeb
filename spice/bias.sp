.subckt bias iref vbn ibin ibota ibdac vdd vss

* iref mirrors
* long devices hold the copies within 6% over the corners despite unequal drain voltages
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xmr2 pg iref vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* pmos copies
* low-threshold devices, because the standard pfet needs about 1.1 V of source-gate voltage and leaves no room at 1.62 V
* xmp1 and xmp2 are trimmed to 50 uA and 10 uA at tt, xmp3 to 1.0 uA
xmp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmp1 ibin pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76 l=2 nf=10 ad=11.02 as=13.224 pd=78.9 ps=94.68
xmp2 ibota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.4 l=2 nf=2 ad=2.233 as=4.466 pd=15.98 ps=31.96
xmp3 ibdac pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.23 l=2 nf=1 ad=0.357 as=0.357 pd=3.04 ps=3.04

* constant-gm reference
* xmc2 is four times xmc1 and 1.9 kohm sets 50 uA at tt, at l 0.3 like the tails that copy xmc1
xmc1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmc2 nb vbn ns vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.3 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=7
xmc3 vbn nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmc4 nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* start-up
* kick is pulled up by a weak long pfet and pulled down by xms2 once vbn has risen
xms1 nb kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
