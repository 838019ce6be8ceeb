ac bench of the receiver
.option seed=1
.param vdd=1.8
.include cells.spice
.subckt rx_top inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd vss
xbias iref vbn ibin ibota ibdac vdd vss bias
xin inp inn inp inn o1p o1n snkp snkn ibin vdd vss tia_input
xpost o1p o1n o2p o2n vbn vdd vss tia_post
xbuf o2p o2n outp outn vbn vdd vss tia_buffer
xloop outp outn snkp snkn test ibota vdd vss offset_loop
xdac inp inn dac3 dac2 dac1 dac0 dac_en ibdac vdd vss idac
xcmp outp outn clk swap test q vdd vss comparator
.ends
vdd vdd 0 {vdd}
x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top
.control
run
.endc
.end
