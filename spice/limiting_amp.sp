.subckt limiting_amp inp inn outp outn vbg vbo test vdd vss

* first stage
* 24 um2 a device holds the input offset near 4 mV at 3 sigma, and the 25 ohm nodes drive its gate capacitance
* gm1 10.4 mS and R1 430 ohm at tt, gain 4.2
* tail 30 fingers of the constant-gm reference device, 1.8 mA at tt
xt1 t1 vbg vss vss sky130_fd_pr__nfet_01v8 w=108 l=0.3 nf=30 ad=15.66 as=16.704 pd=116.7 ps=124.48
xm1p s1n inp t1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xm1n s1p inn t1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xr1p vdd s1p vss sky130_fd_pr__res_high_po_5p73 l=6.5
xr1n vdd s1n vss sky130_fd_pr__res_high_po_5p73 l=6.5

* gain stages
* 1.35 mA into 530 ohm keeps each output common mode 0.36 V under vdd
xt2 t2 vbg vss vss sky130_fd_pr__nfet_01v8 w=86.4 l=0.3 nf=24 ad=12.528 as=13.572 pd=93.36 ps=101.14
xm2p s2n s1p t2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm2n s2p s1n t2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xr2p vdd s2p vss sky130_fd_pr__res_high_po_5p73 l=8.1
xr2n vdd s2n vss sky130_fd_pr__res_high_po_5p73 l=8.1

xt3 t3 vbg vss vss sky130_fd_pr__nfet_01v8 w=86.4 l=0.3 nf=24 ad=12.528 as=13.572 pd=93.36 ps=101.14
xm3p s3n s2p t3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm3n s3p s2n t3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xr3p vdd s3p vss sky130_fd_pr__res_high_po_5p73 l=8.1
xr3n vdd s3n vss sky130_fd_pr__res_high_po_5p73 l=8.1

xt4 t4 vbg vss vss sky130_fd_pr__nfet_01v8 w=86.4 l=0.3 nf=24 ad=12.528 as=13.572 pd=93.36 ps=101.14
xm4p s4n s3p t4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm4n s4p s3n t4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xr4p vdd s4p vss sky130_fd_pr__res_high_po_5p73 l=8.1
xr4n vdd s4n vss sky130_fd_pr__res_high_po_5p73 l=8.1

* pre-driver
* 60 fingers of the iref diode, 3.1 mA
* 150 ohm swings the output pair's gates by 0.47 V a side, enough to steer its whole tail
xtd td vbo vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98
xmdp pdn s4p td vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmdn pdp s4n td vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrdp vdd pdp vss sky130_fd_pr__res_high_po_5p73 l=1.36
xrdn vdd pdn vss sky130_fd_pr__res_high_po_5p73 l=1.36

* output stage
* 164 fingers of the iref diode, 8.7 mA at tt, for 400 mV peak-to-peak into the line with the whole tail steered
xto to vbo vss vss sky130_fd_pr__nfet_01v8 w=328 l=0.5 nf=164 ad=47.56 as=48.14 pd=375.56 ps=380.14
xmop outn pdp to vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xmon outp pdn to vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* back termination
* four 200 ohm in parallel a side, as in the buffer
xrop1 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrop2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrop3 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xrop4 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.26
xron1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xron2 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xron3 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xron4 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.26

* offset loop
.ends
