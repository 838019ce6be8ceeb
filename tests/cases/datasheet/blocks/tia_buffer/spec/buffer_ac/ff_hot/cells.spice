* The cells of bench buffer_ac
* tia_buffer, extracted by Magic
.subckt tia_buffer inp inn outp outn vbn vdd vss
X1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40
X14 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5.2
.ends tia_buffer

