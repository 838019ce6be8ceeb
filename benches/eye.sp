eye of the receiver at 20 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=20u
* 10 ps gave the eye of a 5 ps run at every corner, vertical within 0.01 %
.param record_step=10p
.include record.inc
.end
