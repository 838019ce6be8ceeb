* the buffer as the amplifier's source: 50 ohm back termination and half its tail a side, and the on-chip 100 ohm
vdd vdd 0 {vdd}
iireflim vdd iref_lim 50u
xlbias iref_lim vbg vbo vdd 0 lim_bias
rbufp vdd bp 50
rbufn vdd bn 50
ibufp bp 0 dc 2.6m ac 0
ibufn bn 0 dc 2.6m ac 0
rtrm bp bn 100

* 100 ohm differential line
rload outp outn 100
