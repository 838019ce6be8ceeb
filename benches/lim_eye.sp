eye of the limiting-amplifier version at 20 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=20u
* 10 ps gave the edges of a 5 ps run within 2 %, where 20 ps was 8 % slow
.param record_step=10p
.include lim_record.inc
.end
