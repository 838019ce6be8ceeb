start-up of the limiting amplifier's constant-gm reference from a 1 us supply ramp
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp

* supply and bench currents ramp together from zero
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iiref vdd iref dc 50u pwl(0 0 1u 50u)
iireflim vdd iref_lim dc 50u pwl(0 0 1u 50u)

x1 inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_lim

* receive mode
vtest test 0 0
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* photodiodes, dark
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line and test pads
rload outp outn 100
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p

* the reference current is read as the voltage on its source resistor (x1.xlbias.ns).
* the operating point takes the dc value of the supply, the transient starts from zero.
.control
set num_threads=1
save x1.xlbias.ns
op
let vop = v(x1.xlbias.ns)
tran 10n 6u 0 10n
meas tran vend find v(x1.xlbias.ns) at=6u
let pct = vend/op1.vop*100
let vopm = op1.vop*1e3
echo "ns_op_mv = $&vopm"
echo "current_pct = $&pct"
.endc
.end
