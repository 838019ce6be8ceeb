* The cells of bench input_ac
* tia_input, extracted by Magic
.subckt tia_input inp inn fbp fbn o1p o1n snkp snkn ibin vdd vss
X0 o1n inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
X3 o1p inn tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
X7 vdd o1p vss sky130_fd_pr__res_high_po_5p73 l=6.3
Cw0 inp vss 1.9e-14
.ends tia_input

