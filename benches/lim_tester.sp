gain of the limiting-amplifier version as a tester reads it at the test pads, forced codes 4 and 11
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp
.include lim_receiver.inc
.param bit3=0 bit2=1 bit1=0 bit0=0

* test mode with the dac forced, as the sequencer holds it under force_en, no light
vtest test 0 {vdd}
vdacen dac_en 0 {vdd}
vdac3 dac3 0 {bit3*vdd}
vdac2 dac2 0 {bit2*vdd}
vdac1 dac1 0 {bit1*vdd}
vdac0 dac0 0 {bit0*vdd}
vswap swap 0 0
vclk clk 0 0

.control
set num_threads=1
save tbp tbn outp outn

* code 4
op
let pad4 = v(tbp) - v(tbn)

* code 11
alterparam bit3 = 1
alterparam bit2 = 0
alterparam bit1 = 1
alterparam bit0 = 1
reset
op
let pad11 = v(tbp) - v(tbn)

* code c adds (2c - 15) uA to i_d, so codes 4 and 11 are 14 uA apart
let gain = (op2.pad11 - op1.pad4)/14e-6/1e3
let pad4mv = op1.pad4*1e3
let pad11mv = op2.pad11*1e3
echo "pad4_mv = $&pad4mv"
echo "pad11_mv = $&pad11mv"
echo "gain_kohm = $&gain"
.endc
.end
