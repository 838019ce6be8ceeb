bandwidth of the post-amplifier alone, input stage with the photodiode model ahead of it, buffer and line behind it
.include ../spice/bias.sp
.include ../spice/tia_input.sp
.include ../spice/tia_buffer.sp
.include ../spice/offset_loop.sp

vdd vdd 0 {vdd}
iiref vdd iref 50u

xbias iref vbn ibin ibota ibdac vdd 0 bias
xin inp inn inp inn o1p o1n snkp snkn ibin vdd 0 tia_input
xpost o1p o1n o2p o2n vbn vdd 0 tia_post
xbuf o2p o2n outp outn vbn vdd 0 tia_buffer

* sinks at their test-mode bias, which equals receive mode at zero correction
xloop sense sense snkp snkn vdd ibota vdd 0 offset_loop
vsense sense 0 {vdd-0.2}

* wires between blocks
cwip inp 0 10f
cwin inn 0 10f
cw1p o1p 0 8f
cw1n o1n 0 8f
cw2p o2p 0 10f
cw2n o2n 0 10f
cwop outp 0 20f
cwon outn 0 20f

* photodiodes, differential test current of 1 A
ipdp vdd inp dc 0 ac 0.5
ipdn inn vdd dc 0 ac 0.5
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line
rload outp outn 100

.control
set num_threads=1
save o1p o1n o2p o2n
op
ac dec 100 1meg 20g
let a2 = (v(o2p) - v(o2n))/(v(o1p) - v(o1n))
meas ac a10 find vdb(a2) at=10meg
let edge = a10 - 3
meas ac f3db when vdb(a2)=edge fall=1
let bw = f3db/1e6
echo "a2_db = $&a10"
echo "bw_mhz = $&bw"
.endc
.end
