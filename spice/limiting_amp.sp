.subckt limiting_amp inp inn outp outn vbg vbo test vdd vss

* first stage
* 24 um2 a device holds the first stage to 3.2 mV of input offset at 3 sigma, and the 25 ohm nodes drive its gate capacitance
* left undegenerated, so its gain of 3.4 keeps the later stages' noise off the input
* gm1 7.8 mS and R1 440 ohm at tt
* gain from s1 to the line 34.9 dB at tt, 31.2 dB at ff_hot, 36.2 dB at ss_hot
* every tail is a whole number of units of xmc1 in lim_bias, w 14.4 at l 1.2, so it copies the reference at its own density
* 24 units, 1.1 mA at tt, 1.6 mA at ff_hot
xt1 t1 vbg vss vss sky130_fd_pr__nfet_01v8 w=345.6 l=1.2 nf=48 ad=50.112 as=52.2 pd=359.52 ps=374.5
xm1p s1n inp t1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xm1n s1p inn t1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xr1p vdd s1p vss sky130_fd_pr__res_high_po_5p73 l=6.5
xr1n vdd s1n vss sky130_fd_pr__res_high_po_5p73 l=6.5

* gain stages
* 28 um at 16 uA/um holds the five stages' gain within 2.1 dB over the corners
* 19 units, 0.89 mA at tt, 1.3 mA at ff_hot, into 470 ohm
* the second stage has split tails with 164 ohm and 0.8 pF between the sources, which lifts its gain above 1 GHz and keeps the cascade past 1.5 GHz at ss_hot
xt2p t2p vbg vss vss sky130_fd_pr__nfet_01v8 w=144 l=1.2 nf=20 ad=20.88 as=22.968 pd=149.8 ps=164.78
xt2n t2n vbg vss vss sky130_fd_pr__nfet_01v8 w=144 l=1.2 nf=20 ad=20.88 as=22.968 pd=149.8 ps=164.78
xm2p s2n s1p t2p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm2n s2p s1n t2n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xrs2 t2p t2n vss sky130_fd_pr__res_high_po_5p73 l=1.6
xcs2 t2p t2n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xr2p vdd s2p vss sky130_fd_pr__res_high_po_5p73 l=7
xr2n vdd s2n vss sky130_fd_pr__res_high_po_5p73 l=7

xt3 t3 vbg vss vss sky130_fd_pr__nfet_01v8 w=273.6 l=1.2 nf=38 ad=39.672 as=41.76 pd=284.62 ps=299.6
xm3p s3n s2p t3 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm3n s3p s2n t3 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr3p vdd s3p vss sky130_fd_pr__res_high_po_5p73 l=7
xr3n vdd s3n vss sky130_fd_pr__res_high_po_5p73 l=7

xt4 t4 vbg vss vss sky130_fd_pr__nfet_01v8 w=273.6 l=1.2 nf=38 ad=39.672 as=41.76 pd=284.62 ps=299.6
xm4p s4n s3p t4 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm4n s4p s3n t4 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr4p vdd s4p vss sky130_fd_pr__res_high_po_5p73 l=7
xr4n vdd s4n vss sky130_fd_pr__res_high_po_5p73 l=7

xt5 t5 vbg vss vss sky130_fd_pr__nfet_01v8 w=273.6 l=1.2 nf=38 ad=39.672 as=41.76 pd=284.62 ps=299.6
xm5p s5n s4p t5 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xm5n s5p s4n t5 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xr5p vdd s5p vss sky130_fd_pr__res_high_po_5p73 l=7
xr5n vdd s5n vss sky130_fd_pr__res_high_po_5p73 l=7

xt6 t6 vbg vss vss sky130_fd_pr__nfet_01v8 w=273.6 l=1.2 nf=38 ad=39.672 as=41.76 pd=284.62 ps=299.6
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

* test logic
xli1n testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xli1p testb test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* hold has a net of its own, so the stability bench can open the loop in receive mode
xli2n hold testb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xli2p hold testb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold switches
* the loop senses the pre-driver, whose 0.47 V limit and gain over the line give it more range and loop gain than outp/outn
* open in test mode, so the low-pass keeps its charge while a forced code holds the output at its limit
xlhp pdp hold lip vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlhn pdn hold lin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* low-pass
* 27 units of 130 kohm a side and 16 pF across, a 2RC of 0.11 ms
xlrp0 lip lmp vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp1 lmp lrp2 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp2 lrp2 lrp3 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp3 lrp3 lrp4 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp4 lrp4 lrp5 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp5 lrp5 lrp6 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp6 lrp6 lrp7 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp7 lrp7 lrp8 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp8 lrp8 lrp9 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp9 lrp9 lrp10 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp10 lrp10 lrp11 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp11 lrp11 lrp12 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp12 lrp12 lrp13 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp13 lrp13 lrp14 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp14 lrp14 lrp15 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp15 lrp15 lrp16 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp16 lrp16 lrp17 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp17 lrp17 lrp18 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp18 lrp18 lrp19 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp19 lrp19 lrp20 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp20 lrp20 lrp21 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp21 lrp21 lrp22 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp22 lrp22 lrp23 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp23 lrp23 lrp24 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp24 lrp24 lrp25 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp25 lrp25 lrp26 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrp26 lrp26 lpp vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn0 lin lmn vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn1 lmn lrn2 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn2 lrn2 lrn3 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn3 lrn3 lrn4 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn4 lrn4 lrn5 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn5 lrn5 lrn6 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn6 lrn6 lrn7 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn7 lrn7 lrn8 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn8 lrn8 lrn9 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn9 lrn9 lrn10 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn10 lrn10 lrn11 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn11 lrn11 lrn12 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn12 lrn12 lrn13 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn13 lrn13 lrn14 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn14 lrn14 lrn15 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn15 lrn15 lrn16 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn16 lrn16 lrn17 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn17 lrn17 lrn18 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn18 lrn18 lrn19 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn19 lrn19 lrn20 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn20 lrn20 lrn21 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn21 lrn21 lrn22 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn22 lrn22 lrn23 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn23 lrn23 lrn24 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn24 lrn24 lrn25 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn25 lrn25 lrn26 vss sky130_fd_pr__res_high_po_0p35 l=117
xlrn26 lrn26 lpn vss sky130_fd_pr__res_high_po_0p35 l=117
* fast start
* bypasses 26 units until the timer runs out, so the loop unwinds from the front loop's slew as fast as that loop settles
xlfp lmp tmrb lpp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlfn lmn tmrb lpn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ten 28 um squares, half each way round so both nodes carry the same bottom plate
xlc0 lpp lpn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc1 lpn lpp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc2 lpp lpn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc3 lpn lpp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc4 lpp lpn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc5 lpn lpp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc6 lpp lpn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc7 lpn lpp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc8 lpp lpn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlc9 lpn lpp sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* transconductor
* a high pdp pulls s1p down
* a loop gain of 19 to 27 over the corners, with little drain capacitance on s1
* its own offset reaches the input divided by the gain to pdp, about 250, so a small pair will do
xlgp s1p lpp lcs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16
xlgn s1n lpn lcs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16
* three units of the constant-gm reference device, about 0.1 mA at tt behind the test switch, which lowers the common mode of s1 by about 30 mV
xlgt lcs vbg lts vss sky130_fd_pr__nfet_01v8 w=43.2 l=1.2 nf=6 ad=6.264 as=8.352 pd=44.94 ps=59.92
* opens the injection in test mode
xlgs lts testb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* start timer
* tmr follows vdd up through its capacitors at power-up, is held there in test mode and then falls at about 80 nA
* 6.3 pF for about 70 us to vdd/2, beyond the front loop's slowest acquisition
xltc0 vdd tmr sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xltc1 vdd tmr sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xltc2 vdd tmr sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xltc3 vdd tmr sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* five units of l 16 in series copy vbo at about 1/600, since l 20 finds no model at ss_cold
xlts0 tmr vbo lts1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlts1 lts1 vbo lts2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlts2 lts2 vbo lts3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlts3 lts3 vbo lts4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlts4 lts4 vbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltr tmr testb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* long devices limit the crossing current while tmr passes slowly through the threshold
xlti1n tmrb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlti1p tmrb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
