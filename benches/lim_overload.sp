eye of the limiting-amplifier version at overload, 400 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=400u
.param record_step=10p
.include lim_record.inc
.end
