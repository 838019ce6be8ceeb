eye of the limiting-amplifier version at 20 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=20u
.param record_step=10p
.include lim_record.inc
.end
