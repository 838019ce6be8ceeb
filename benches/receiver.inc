* receiver in receive mode, bench supply and reference
vdd vdd 0 {vdd}
iiref vdd iref 50u
x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top

* photodiode and pad capacitance
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line
rload outp outn 100
