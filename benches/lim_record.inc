* PRBS7 record of the limiting-amplifier version in receive mode, at the amplitude and step limit the including deck sets
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp
.include prbs7.inc
.csparam x_ua={amplitude*1e6}
.csparam step_limit={record_step}

* bench supply and references
vdd vdd 0 {vdd}
iiref vdd iref 50u
iireflim vdd iref_lim 50u
x1 inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_lim

* photodiode and pad capacitance
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* photocurrents, antiphase about their mean
gpdp vdd inp patp 0 {amplitude}
gpdn vdd inn patn 0 {amplitude}

* 100 ohm differential line, test pads read with no load
rload outp outn 100
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p

* receive mode, the test clock running from 50 ohm
vtest test 0 0
vswap swap 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vclk sclk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclk sclk clk 50

.control
set num_threads=1
save outp outn
echo "x_ua = $&x_ua"
tran $&step_limit 119n 0 $&step_limit
wrdata eye.dat v(outp)-v(outn)
.endc
