transimpedance and bandwidth of the receiver with the photodiode model and the 100 ohm line
.include ../spice/rx_top.sp

vdd vdd 0 {vdd}
iiref vdd iref 50u

x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top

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
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line
rload outp outn 100

.control
set num_threads=1
save outp outn
op
ac dec 100 1meg 20g
let zod = v(outp) - v(outn)
meas ac z10 find vdb(zod) at=10meg
let edge = z10 - 3
meas ac f3db when vdb(zod)=edge fall=1
let bw = f3db/1e6
echo "z_dbohm = $&z10"
echo "bw_mhz = $&bw"

* curve for the datasheet
let zmag = mag(zod)
wrdata transimpedance.dat zmag
.endc
.end
