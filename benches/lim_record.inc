* PRBS7 record of the limiting-amplifier version in receive mode, at the amplitude and step limit the including deck sets
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp
.include lim_receiver.inc
.include prbs7.inc
.csparam x_ua={amplitude*1e6}
.csparam step_limit={record_step}

* photocurrents, antiphase about their mean
gpdp vdd inp patp 0 {amplitude}
gpdn vdd inn patn 0 {amplitude}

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
