* The cells of bench ac
* tia_input, extracted by the project
.subckt tia_input inp inn fbp fbn o1p o1n snkp snkn ibin vdd vss
X0 o1n inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
X3 o1p inn tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
X7 vdd o1p vss sky130_fd_pr__res_high_po_5p73 l=6.3
Cw0 inp vss 1.9e-14
.ends tia_input

* tia_post, extracted by the project
.subckt tia_post inp inn outp outn vbn vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=77.94 l=0.5 nf=18
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=154.8 l=0.3 nf=43
Cw0 inn inp 1.27e-15
.ends tia_post

* tia_buffer, extracted by the project
.subckt tia_buffer inp inn outp outn vbn vdd vss
X1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40
X14 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5.2
.ends tia_buffer

* offset_loop, extracted by the project
.subckt offset_loop outp outn snkp snkn test ibota vdd vss
X12 nd outp tailota vss sky130_fd_pr__nfet_01v8
+ w=20 l=1 nf=4
X40 vctl vctl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw3 snkp vss 7.16e-14
.ends offset_loop

* bias
.subckt bias iref vbn ibin ibota ibdac vdd vss
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4
.ends bias

* idac
.subckt idac inp inn dac3 dac2 dac1 dac0 dac_en ibdac vdd vss
xu0 ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends idac

* comparator
.subckt comparator inp inn clk swap test q vdd vss
xswn inn swap n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends comparator

