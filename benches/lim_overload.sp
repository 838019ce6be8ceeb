eye of the limiting-amplifier version at overload, 400 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=400u
* the eye width moved by one 10 ps step of the phase grid at a 20 ps step limit, so this record keeps 10 ps
.param record_step=10p
.include lim_record.inc
.end
