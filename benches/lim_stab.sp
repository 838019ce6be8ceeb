phase margin and high-pass corner of the limiting amplifier's offset loop, broken at its hold switches
.include ../spice/lim_bias.sp
.include ../spice/limiting_amp.sp
.include lim_source.inc

xlim bp bn outp outn vbg vbo test vdd 0 limiting_amp
vtest test 0 0

* loop break between the pre-driver and the low-pass
* the hold switches are held open from their gate net, while test stays low so the injection and the slow low-pass are in use
vhold xlim.hold 0 {vdd}

* start timer, run out for the slow low-pass and then held for the fast one
.param timer=0
vtimer xlim.tmr 0 {timer*vdd}
vbrp xlim.lip xlim.pdp dc 0 ac 0
vbrn xlim.lin xlim.pdn dc 0 ac 0
ibrp 0 xlim.lip dc 0 ac 0
ibrn 0 xlim.lin dc 0 ac 0

.control
set num_threads=1
save xlim.pdp xlim.pdn xlim.lip xlim.lin vbrp#branch vbrn#branch
op
set loop_xp = xlim.lip
set loop_xn = xlim.lin
set loop_yp = xlim.pdp
set loop_yn = xlim.pdn
set loop_vp = vbrp
set loop_vn = vbrn
set loop_ip = ibrp
set loop_in = ibrn
set loop_points = 40
set loop_start = 1
set loop_stop = 100meg
.include loop_gain.inc
.include highpass.inc
meas ac gain_dc find tdb at=1
let fu_khz = loop_fc/1e3
let hp_khz = loop_hp/1e3
let pm_deg = loop_pm
echo "loop_gain_dc_db = $&gain_dc"
echo "fu_khz = $&fu_khz"
echo "hp_khz = $&hp_khz"
echo "pm_deg = $&pm_deg"

* fast start
alterparam timer = 1
reset
op
.include loop_gain.inc
.include highpass.inc
let fast_fu_khz = loop_fc/1e3
let fast_hp_khz = loop_hp/1e3
let fast_pm_deg = loop_pm
echo "fast_fu_khz = $&fast_fu_khz"
echo "fast_hp_khz = $&fast_hp_khz"
echo "fast_pm_deg = $&fast_pm_deg"
.endc
.end
