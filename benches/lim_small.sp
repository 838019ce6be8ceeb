eye of the limiting-amplifier version at 3 uA peak-to-peak, 1.25 Gb/s PRBS7
.param amplitude=3u
* the row reads the width alone, which a 20 ps step gave as a 10 ps step did at ss_cold and ff_hot
.param record_step=20p
.include lim_record.inc
.end
