sequencer co-simulated with the comparator and a resistive stand-in for the chain
.include ../spice/comparator.sp
.include sequencer.inc

.param nullcode = 6.3
vsup vdd 0 {vdd}

* 100 MHz clock from 50 ohm
vclk sclk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclk sclk clk 50

* reset, forced codes 4 and 11, then start, all away from clock edges
vrst rst_n 0 pwl(0 0 22n 0 22.1n {vdd})
vforce force 0 pwl(0 0 32n 0 32.1n {vdd} 432n {vdd} 432.1n 0)
vfc3 fc3 0 pwl(0 0 232n 0 232.1n {vdd} 432n {vdd} 432.1n 0)
vfc2 fc2 0 pwl(0 {vdd} 232n {vdd} 232.1n 0)
vfc1 fc1 0 pwl(0 0 232n 0 232.1n {vdd} 432n {vdd} 432.1n 0)
vfc0 fc0 0 pwl(0 0 232n 0 232.1n {vdd} 432n {vdd} 432.1n 0)
vstart start 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)

* stand-in for the chain output, about 4 mV per code from the buffered dac bits
* the source impedance is near 500 ohm, not 25 ohm, so the kickback here is the larger one
.param runit = 205k
.param rbias = 500
vbn biasn 0 {vdd - 0.2}
vbp biasp 0 {vdd - 0.2 - nullcode * rbias * vdd / runit}
rbp biasp outp {rbias}
rbn biasn outn {rbias}
rd3 dac3 outp {runit / 8}
rd2 dac2 outp {runit / 4}
rd1 dac1 outp {runit / 2}
rd0 dac0 outp {runit}
rdn outn 0 {runit / 15}
cdac_en dac_en 0 5f

x1 outp outn clk swap test q vdd 0 comparator

.control
set num_threads=1
save v(outp) v(outn) v(test) v(dac_en) v(busy) v(done) v(pass) v(code3) v(code2) v(code1) v(code0)
tran 20p 2.45u
let vhalf = 0.9
let v4 = -1
let v11 = -1
let test_forced = -1
let busy_mid = -1
let done_end = -1
let pass_end = -1
let test_end = -1
let vod = v(outp) - v(outn)
meas tran v4 find vod at=220n
meas tran v11 find vod at=420n
meas tran test_forced find v(test) at=220n
meas tran busy_mid find v(busy) at=1.5u
meas tran done_end find v(done) at=2.44u
meas tran pass_end find v(pass) at=2.44u
meas tran test_end find v(test) at=2.44u
let b3 = -1
let b2 = -1
let b1 = -1
let b0 = -1
meas tran b3 find v(code3) at=2.44u
meas tran b2 find v(code2) at=2.44u
meas tran b1 find v(code1) at=2.44u
meas tran b0 find v(code0) at=2.44u
let code = 8 * (b3 gt vhalf) + 4 * (b2 gt vhalf) + 2 * (b1 gt vhalf) + (b0 gt vhalf)
let null_code = 4 + 7 * (0 - v4) / (v11 - v4)
let lsb_mv = 1e3 * (v11 - v4) / 7
let done = done_end gt vhalf
let pass = pass_end gt vhalf
let forced = test_forced gt vhalf
let busy = busy_mid gt vhalf
let test_low = test_end lt vhalf
echo "code = $&code"
echo "null_code = $&null_code"
echo "lsb_mv = $&lsb_mv"
echo "forced_test = $&forced"
echo "busy_during = $&busy"
echo "done = $&done"
echo "pass = $&pass"
echo "test_low_after = $&test_low"
.endc
.end
