* PRBS7 record in receive mode at the amplitude and step limit the including deck sets
.include ../spice/rx_top.sp
.include receiver.inc
.include prbs7.inc
.csparam x_ua={amplitude*1e6}
.csparam step_limit={record_step}

* photocurrents, antiphase about their mean
gpdp vdd inp patp 0 {amplitude}
gpdn vdd inn patn 0 {amplitude}
iacp vdd inp dc 0 ac 0.5
iacn inn vdd dc 0 ac 0.5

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
save outp outn
ac lin 1 10meg 10meg
let z = mag(v(outp) - v(outn))
echo "z_ohm = $&z"
echo "x_ua = $&x_ua"
tran $&step_limit 119n 0 $&step_limit
wrdata eye.dat v(outp)-v(outn)
.endc
