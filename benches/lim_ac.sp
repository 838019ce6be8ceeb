gain and bandwidth of the limiting-amplifier version with the photodiode model and the 100 ohm line
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp
.include lim_receiver.inc

* receive mode
vtest test 0 0
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* photodiodes, differential test current of 1 A
ipdp vdd inp dc 0 ac 0.5
ipdn inn vdd dc 0 ac 0.5

* the amplifier's own response is the line over bp-bn in the same run, so the buffer drives it as in use
.control
set num_threads=1
save outp outn x1.bp x1.bn
op
ac dec 100 1meg 20g
let zod = v(outp) - v(outn)
let vin = v(x1.bp) - v(x1.bn)
let gain = zod/vin
meas ac z10 find vdb(zod) at=10meg
meas ac g10 find vdb(gain) at=10meg
let zedge = z10 - 3
let gedge = g10 - 3
meas ac f3db when vdb(zod)=zedge fall=1
meas ac fla when vdb(gain)=gedge fall=1
let bw = f3db/1e6
let labw = fla/1e6
echo "z_dbohm = $&z10"
echo "gain_db = $&g10"
echo "bw_mhz = $&bw"
echo "la_bw_mhz = $&labw"
.endc
.end
