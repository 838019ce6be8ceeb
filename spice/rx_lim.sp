.subckt rx_lim inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd vss

* linear receiver, its line pins now internal
x1 inp inn bp bn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd vss rx_top

* termination where the line was
* two of the buffer's 200 ohm units in parallel, so the buffer, loop and comparator keep the load they were signed off with
xtrm1 bp bn vss sky130_fd_pr__res_high_po_5p73 l=2.26
xtrm2 bp bn vss sky130_fd_pr__res_high_po_5p73 l=2.26

* test pads
* the limited line carries no dc gain, so the tester reads bp and bn here
* about 1.9 kohm each keeps the pad and probe capacitance off the 25 ohm nodes
xtsp bp tbp vss sky130_fd_pr__res_high_po_1p41 l=7
xtsn bn tbn vss sky130_fd_pr__res_high_po_1p41 l=7

* limiting amplifier
xlbias iref_lim vbg vbo vdd vss lim_bias
xlim bp bn outp outn vbg vbo test vdd vss limiting_amp
.ends
