* The cells of bench loop_stab
* offset_loop, extracted by Magic
.subckt offset_loop outp outn snkp snkn test ibota vdd vss
X12 nd outp tailota vss sky130_fd_pr__nfet_01v8
+ w=20 l=1 nf=4
X40 vctl vctl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw3 snkp vss 7.16e-14
.ends offset_loop

