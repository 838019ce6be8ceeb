eye of the receiver at 20 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=20u
.include record.inc
.end
