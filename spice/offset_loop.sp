.subckt offset_loop outp outn snkp snkn test ibota vdd vss

* bias from ibota
* 30 units of 0.33 uA each, long for low flicker noise at the tail and vref
xb0 ibota ibota vss vss sky130_fd_pr__nfet_01v8 w=60 l=8 nf=30 ad=9.28 as=10.44 pd=73.28 ps=82.44
* two units, 0.67 uA tail
xb1 tail ibota vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* one unit, half the tail for the vref diode
xb2 vref ibota vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota input pair
* 24 um2 each for 1 mV sigma, long for a high vgs so that the pair stays saturated at vdd - 0.2 V
* two fingers each, drawn apart in abba order
xm1 mir outp tail vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xm2 int outn tail vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

* ota mirror
* low-threshold, wide and short for a low vsg at ss_cold, 25 um2 against its poor vth matching
xm3 mir mir s3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm4 int mir s4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 15 resistor units in series, 206 kohm and 70 mV at 0.33 uA, cut the mirror's share of the offset and the loop gain
xr3_0 vdd r3_1 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_1 r3_1 r3_2 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_2 r3_2 r3_3 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_3 r3_3 r3_4 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_4 r3_4 r3_5 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_5 r3_5 r3_6 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_6 r3_6 r3_7 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_7 r3_7 r3_8 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_8 r3_8 r3_9 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_9 r3_9 r3_10 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_10 r3_10 r3_11 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_11 r3_11 r3_12 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_12 r3_12 r3_13 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_13 r3_13 r3_14 vss sky130_fd_pr__res_high_po_0p69 l=28
xr3_14 r3_14 s3 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_0 vdd r4_1 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_1 r4_1 r4_2 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_2 r4_2 r4_3 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_3 r4_3 r4_4 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_4 r4_4 r4_5 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_5 r4_5 r4_6 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_6 r4_6 r4_7 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_7 r4_7 r4_8 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_8 r4_8 r4_9 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_9 r4_9 r4_10 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_10 r4_10 r4_11 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_11 r4_11 r4_12 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_12 r4_12 r4_13 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_13 r4_13 r4_14 vss sky130_fd_pr__res_high_po_0p69 l=28
xr4_14 r4_14 s4 vss sky130_fd_pr__res_high_po_0p69 l=28

* vref, a copy of the mirror diode at half the tail
xm5 vref vref s5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xr5_0 vdd r5_1 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_1 r5_1 r5_2 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_2 r5_2 r5_3 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_3 r5_3 r5_4 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_4 r5_4 r5_5 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_5 r5_5 r5_6 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_6 r5_6 r5_7 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_7 r5_7 r5_8 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_8 r5_8 r5_9 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_9 r5_9 r5_10 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_10 r5_10 r5_11 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_11 r5_11 r5_12 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_12 r5_12 r5_13 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_13 r5_13 r5_14 vss sky130_fd_pr__res_high_po_0p69 l=28
xr5_14 r5_14 s5 vss sky130_fd_pr__res_high_po_0p69 l=28
* 3.2 pF puts the vref noise pole below the loop crossover, where the loop still suppresses it
* four 20 um squares, since the kit draws no mim side over 30 um
xcv0 vref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv1 vref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv2 vref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv3 vref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* integrator
* 14 pF to vdd, so supply steps do not move the control copies
* nine 28 um squares
xci0 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci1 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci2 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci3 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci4 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci5 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci6 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci7 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xci8 int vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* control and reference copies, each 30 times the mirror device on two resistor units in parallel
* the control copy feeds the snkn replica, its twin feeds the subtractor
xm6 repn ctl s6 vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1.25 nf=30 ad=104.4 as=104.4 pd=730.44 ps=730.44
xr6a vdd s6 vss sky130_fd_pr__res_high_po_0p69 l=28
xr6b vdd s6 vss sky130_fd_pr__res_high_po_0p69 l=28
xm7 dsub ctl s7 vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1.25 nf=30 ad=104.4 as=104.4 pd=730.44 ps=730.44
xr7a vdd s7 vss sky130_fd_pr__res_high_po_0p69 l=28
xr7b vdd s7 vss sky130_fd_pr__res_high_po_0p69 l=28
* two reference copies give 2 I_ref into the snkp replica
xm8 repp vref s8 vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1.25 nf=30 ad=104.4 as=104.4 pd=730.44 ps=730.44
xr8a vdd s8 vss sky130_fd_pr__res_high_po_0p69 l=28
xr8b vdd s8 vss sky130_fd_pr__res_high_po_0p69 l=28
xm9 repp vref s9 vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1.25 nf=30 ad=104.4 as=104.4 pd=730.44 ps=730.44
xr9a vdd s9 vss sky130_fd_pr__res_high_po_0p69 l=28
xr9b vdd s9 vss sky130_fd_pr__res_high_po_0p69 l=28

* subtractor, pulls I_ctl out of the snkp replica
* 32 um2 each, like the replicas, since its mismatch reaches snkp ten times over
* 30 kohm puts its diode at the replica's voltage, so both control copies see the same drain voltage
xn1 dsub dsub t1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn2 repp dsub t2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* drawn as four segments, their length cut by three contact heads so that the total equals one 128 um resistor
xrt1_0 t1 rt1_1 vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt1_1 rt1_1 rt1_2 vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt1_2 rt1_2 rt1_3 vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt1_3 rt1_3 vss vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt2_0 t2 rt2_1 vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt2_1 rt2_1 rt2_2 vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt2_2 rt2_2 rt2_3 vss sky130_fd_pr__res_high_po_1p41 l=31.17
xrt2_3 rt2_3 vss vss sky130_fd_pr__res_high_po_1p41 l=31.17

* sink replicas at a tenth of the sink current
* 32 um2 rather than a scaled sink finger, for 0.15 uA sigma at each sink
* twelve of the sink's own resistors in series set the 1:10 ratio at every corner
xrn repn repn qn0 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xqn0 qn0 qn1 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn1 qn1 qn2 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn2 qn2 qn3 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn3 qn3 qn4 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn4 qn4 qn5 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn5 qn5 qn6 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn6 qn6 qn7 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn7 qn7 qn8 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn8 qn8 qn9 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn9 qn9 qn10 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn10 qn10 qn11 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqn11 qn11 vss vss sky130_fd_pr__res_high_po_1p41 l=9.2
xrp repp repp qp0 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xqp0 qp0 qp1 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp1 qp1 qp2 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp2 qp2 qp3 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp3 qp3 qp4 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp4 qp4 qp5 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp5 qp5 qp6 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp6 qp6 qp7 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp7 qp7 qp8 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp8 qp8 qp9 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp9 qp9 qp10 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp10 qp10 qp11 vss sky130_fd_pr__res_high_po_1p41 l=9.2
xqp11 qp11 vss vss sky130_fd_pr__res_high_po_1p41 l=9.2

* sink gate filters
* 17 um squares hold the loop's share of the sink noise at 100 MHz near 1.4 pA/rtHz at ff_hot
* the copies' drain capacitance adds slower poles, and a control step settles to 1% in 230 ns at ss_cold
xfn repn snkn vss sky130_fd_pr__res_high_po_0p35 l=2
xfp repp snkp vss sky130_fd_pr__res_high_po_0p35 l=2
xcfn snkn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcfp snkp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* test mode switches
xi1 testb test vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2 testb test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrator to control gate, wide and with a low-threshold pmos, because its resistance and the copies' gates form a pole near 1 MHz at ss_cold
xs1n int testb ctl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xs1p int test ctl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs2n vref test ctl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xs2p vref testb ctl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xs3n int test mir vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p int testb mir vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
