* limiting-amplifier version, bench supply and references
vdd vdd 0 {vdd}
iiref vdd iref 50u
iireflim vdd iref_lim 50u
x1 inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_lim

* photodiode and pad capacitance
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line, test pads read with no load
rload outp outn 100
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p
