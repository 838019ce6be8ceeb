whole receiver: PRBS7 at 20 uA in receive mode, then the co-simulated self-test
.param amplitude=20u
.include ../spice/rx_top.sp
.include receiver.inc
.include prbs7.inc
.include sequencer.inc
.csparam supply={vdd}

* photocurrents, antiphase about their mean
gpdp vdd inp patp 0 {amplitude}
gpdn vdd inn patn 0 {amplitude}

* 100 MHz test clock from 50 ohm
vclk sclk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclk sclk clk 50

* reset released during the data, start once the data has passed
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vstart start 0 pwl(0 0 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0)
vforce force 0 0
vfc3 fc3 0 0
vfc2 fc2 0 0
vfc1 fc1 0 0
vfc0 fc0 0 0

.control
save outp outn test done pass code3 code2 code1 code0

* icarus runs once a process, so the transient is the only analysis
* one run takes one step limit, so the data record and the self-test share 50 ps, which gave the bit
* errors, eye width, code and pass flag of a 20 ps run at tt, ss_cold and ff_hot
tran 50p 1.2u 0 50p
wrdata eye.dat v(outp)-v(outn)
meas tran test_data max v(test) from=1n to=120n
meas tran done_end find v(done) at=1.19u
meas tran pass_end find v(pass) at=1.19u
meas tran b3 find v(code3) at=1.19u
meas tran b2 find v(code2) at=1.19u
meas tran b1 find v(code1) at=1.19u
meas tran b0 find v(code0) at=1.19u
let half = supply / 2
let st_done = done_end gt half
let st_pass = pass_end gt half
let st_code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let test_in_data = test_data gt half
echo "st_done = $&st_done"
echo "st_pass = $&st_pass"
echo "st_code = $&st_code"
echo "test_in_data = $&test_in_data"
.endc
.end
