residual input-referred offset of the limiting amplifier with its offset loop active
.include ../spice/lim_bias.sp
.include ../spice/limiting_amp.sp
.include lim_source.inc

xlim bp bn outp outn vbg vbo test vdd 0 limiting_amp
vtest test 0 0

.control
set num_threads=1
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0
save outp outn bp bn
op
let vod_mv = 1000*(v(outp) - v(outn))
echo "vod_mv = $&vod_mv"
set vod = $&vod_mv

* gain above the loop's corner, with the buffer's tail currents as the differential source
alter ibufp acmag = 0.5m
alter ibufn acmag = 0.5m
alter ibufn acphase = 180
ac dec 10 1meg 100meg
let gain = mag((v(outp) - v(outn))/(v(bp) - v(bn)))
meas ac gain_10m find gain at=10meg
let residual_mv = $vod/gain_10m
echo "gain_10m = $&gain_10m"
echo "residual_mv = $&residual_mv"
.endc
.end
