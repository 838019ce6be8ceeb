.subckt limiting_amp inp inn outp outn vbg vbo test vdd vss

* first stage
* 24 um2 a device holds the input offset near 4 mV at 3 sigma, and the 25 ohm nodes drive its gate capacitance
* split tails with 130 ohm and 0.97 pF between the sources lift the gain above 1 GHz, which keeps the cascade past 1.5 GHz at ss_hot
* 1.2 mA at tt, 1.8 mA at ff_hot
xt1p t1p vbg vss vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.3 nf=12 ad=6.264 as=7.308 pd=46.68 ps=54.46
xt1n t1n vbg vss vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.3 nf=12 ad=6.264 as=7.308 pd=46.68 ps=54.46
xm1p s1n inp t1p vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xm1n s1p inn t1n vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrs1 t1p t1n vss sky130_fd_pr__res_high_po_5p73 l=1
xcs1 t1p t1n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr1p vdd s1p vss sky130_fd_pr__res_high_po_5p73 l=8.1
xr1n vdd s1n vss sky130_fd_pr__res_high_po_5p73 l=8.1

* gain stages
* 28 um at 16 uA/um stays close enough to the reference device's density that gm times R holds within 3 dB over the corners
* 0.92 mA at tt, 1.4 mA at ff_hot, into 470 ohm
xt2 t2 vbg vss vss sky130_fd_pr__nfet_01v8 w=68.4 l=0.3 nf=19 ad=10.44 as=10.44 pd=77.8 ps=77.8
xm2p s2n s1p t2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm2n s2p s1n t2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr2p vdd s2p vss sky130_fd_pr__res_high_po_5p73 l=7
xr2n vdd s2n vss sky130_fd_pr__res_high_po_5p73 l=7

xt3 t3 vbg vss vss sky130_fd_pr__nfet_01v8 w=68.4 l=0.3 nf=19 ad=10.44 as=10.44 pd=77.8 ps=77.8
xm3p s3n s2p t3 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm3n s3p s2n t3 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr3p vdd s3p vss sky130_fd_pr__res_high_po_5p73 l=7
xr3n vdd s3n vss sky130_fd_pr__res_high_po_5p73 l=7

xt4 t4 vbg vss vss sky130_fd_pr__nfet_01v8 w=68.4 l=0.3 nf=19 ad=10.44 as=10.44 pd=77.8 ps=77.8
xm4p s4n s3p t4 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm4n s4p s3n t4 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr4p vdd s4p vss sky130_fd_pr__res_high_po_5p73 l=7
xr4n vdd s4n vss sky130_fd_pr__res_high_po_5p73 l=7

xt5 t5 vbg vss vss sky130_fd_pr__nfet_01v8 w=68.4 l=0.3 nf=19 ad=10.44 as=10.44 pd=77.8 ps=77.8
xm5p s5n s4p t5 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm5n s5p s4n t5 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr5p vdd s5p vss sky130_fd_pr__res_high_po_5p73 l=7
xr5n vdd s5n vss sky130_fd_pr__res_high_po_5p73 l=7

xt6 t6 vbg vss vss sky130_fd_pr__nfet_01v8 w=68.4 l=0.3 nf=19 ad=10.44 as=10.44 pd=77.8 ps=77.8
xm6p s6n s5p t6 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm6n s6p s5n t6 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr6p vdd s6p vss sky130_fd_pr__res_high_po_5p73 l=7
xr6n vdd s6n vss sky130_fd_pr__res_high_po_5p73 l=7

* pre-driver
* 52 fingers of the iref diode, 2.5 mA at every corner
* 170 ohm swings the output pair's gates far enough to steer its whole tail
xtd td vbo vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=52 ad=15.08 as=15.66 pd=119.08 ps=123.66
xmdp pdn s6p td vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmdn pdp s6n td vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrdp vdd pdp vss sky130_fd_pr__res_high_po_5p73 l=1.72
xrdn vdd pdn vss sky130_fd_pr__res_high_po_5p73 l=1.72

* output stage
* 196 fingers of the iref diode, 9.5 mA at tt, 9.6 mA at ff_hot
* the back termination falls to about 40 ohm at the low resistor corners, so the tail is sized for 400 mV there
xto to vbo vss vss sky130_fd_pr__nfet_01v8 w=392 l=0.5 nf=196 ad=56.84 as=57.42 pd=448.84 ps=453.42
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
