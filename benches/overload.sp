eye of the receiver at overload, 400 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=400u
.include record.inc
.end
