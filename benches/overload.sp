eye of the receiver at overload, 400 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=400u
* the eye width at overload moved by one 10 ps step at a 10 ps step limit, so this record keeps 5 ps
.param record_step=5p
.include record.inc
.end
