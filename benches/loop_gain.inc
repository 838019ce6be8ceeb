* the including deck sets the break's nodes (loop_x* on the amplifier side, loop_y* on the feedback side),
* its sources (loop_v* from x to y, loop_i* into x) and the sweep, then reads loop_fc and loop_pm
alter $loop_vp acmag = 1
alter $loop_vn acmag = 1
alter $loop_vn acphase = 180
ac dec $loop_points $loop_start $loop_stop
let tv = -(v($loop_yp) - v($loop_yn))/(v($loop_xp) - v($loop_xn))
set voltage_plot = $curplot
alter $loop_vp acmag = 0
alter $loop_vn acmag = 0

* the injected difference of 2 splits between the two sides of the break
alter $loop_ip acmag = 1
alter $loop_in acmag = 1
alter $loop_in acphase = 180
ac dec $loop_points $loop_start $loop_stop
let iy = i($loop_vp) - i($loop_vn)
let ti = iy/(2 - iy)
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_fc when tdb=0 fall=1
meas ac loop_ph find tph when tdb=0 fall=1
* a loop that feeds back positively starts near 180 degrees, so its margin is taken from there and comes out negative
let loop_ph0 = tph[0]
let loop_pm = 180 + loop_ph - 360*(loop_ph0 gt 90)
alter $loop_ip acmag = 0
alter $loop_in acmag = 0
