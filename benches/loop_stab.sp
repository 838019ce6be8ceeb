phase margin of the offset-cancellation loop around the whole chain, broken at the ota inputs
.include ../spice/bias.sp
.include ../spice/tia_input.sp
.include ../spice/tia_post.sp
.include ../spice/tia_buffer.sp
.include ../spice/idac.sp
.include ../spice/comparator.sp

vdd vdd 0 {vdd}
iiref vdd iref 50u

* the receiver as in rx_top, with the offset loop brought out at its break
xbias iref vbn ibin ibota ibdac vdd 0 bias
xin inp inn inp inn o1p o1n snkp snkn ibin vdd 0 tia_input
xpost o1p o1n o2p o2n vbn vdd 0 tia_post
xbuf o2p o2n outp outn vbn vdd 0 tia_buffer
xloop sensep sensen snkp snkn test ibota vdd 0 offset_loop
xdac inp inn dac3 dac2 dac1 dac0 dac_en ibdac vdd 0 idac
xcmp outp outn clk swap test q vdd 0 comparator

* wire estimates between blocks, as in rx_top
cwip inp 0 10f
cwin inn 0 10f
cw1p o1p 0 8f
cw1n o1n 0 8f
cw2p o2p 0 10f
cw2n o2n 0 10f
cwop outp 0 20f
cwon outn 0 20f
cwsp snkp 0 5f
cwsn snkn 0 5f

* loop break at the ota inputs
vsnp sensep outp dc 0 ac 0
vsnn sensen outn dc 0 ac 0
isnp 0 sensep dc 0 ac 0
isnn 0 sensen dc 0 ac 0

* photodiodes at no light, 100 ohm line
ipdp vdd inp 0
ipdn vdd inn 0
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f
rload outp outn 100

* receive mode
vtest test 0 0
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

.control
set num_threads=1
save outp outn sensep sensen vsnp#branch vsnn#branch
op
set loop_xp = sensep
set loop_xn = sensen
set loop_yp = outp
set loop_yn = outn
set loop_vp = vsnp
set loop_vn = vsnn
set loop_ip = isnp
set loop_in = isnn
set loop_points = 40
set loop_start = 1
set loop_stop = 100meg
.include loop_gain.inc
let fu_khz = loop_fc/1e3
let pm_deg = loop_pm
echo "fu_khz = $&fu_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
