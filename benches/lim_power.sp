supply power of the limiting-amplifier version in receive mode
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

* photodiodes at the mean of 20 uA peak-to-peak, no data
ipdp vdd inp 10u
ipdn vdd inn 10u

* the bench's own reference currents are drawn from vdd, as a supply pin would carry them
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
