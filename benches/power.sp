supply power of the receiver in receive mode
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

* photodiodes at the mean of 20 uA peak-to-peak, no data
ipdp vdd inp 10u
ipdn vdd inn 10u
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line
rload outp outn 100

.control
set num_threads=1
save vdd vdd#branch outp outn
op
let iop = -i(vdd)*1e3
tran 20p 200n 0 20p
let psup = -v(vdd)*i(vdd)
meas tran pavg avg psup from=0 to=200n
let pmw = pavg*1e3
echo "i_op_ma = $&op1.iop"
echo "p_mw = $&pmw"
.endc
.end
