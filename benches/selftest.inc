* self-test against a chain offset that the loop has cancelled, then the tester's forced staircase
.include ../spice/rx_top.sp
.include receiver.inc
.include sequencer.inc
.csparam supply={vdd}

* no light; the offset is a dc imbalance on one input
iimbp vdd inp {max(imbalance, 0)}
iimbn vdd inn {max(-imbalance, 0)}

* 100 MHz test clock from 50 ohm
vclk sclk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclk sclk clk 50

* sequence first, from the settled loop
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vstart start 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)

* forced codes 0 to 15, 30 ns each from 1205 ns, code 0 held from 1005 ns for the sink gates
vforce force 0 pwl(0 0 1005n 0 1005.1n {vdd} 1685n {vdd} 1685.1n 0)
vfc0 fc0 0 pulse(0 {vdd} 1235n 100p 100p 29.9n 60n)
vfc1 fc1 0 pulse(0 {vdd} 1265n 100p 100p 59.9n 120n)
vfc2 fc2 0 pulse(0 {vdd} 1325n 100p 100p 119.9n 240n)
vfc3 fc3 0 pulse(0 {vdd} 1445n 100p 100p 239.9n 480n)

* trapezoidal steps stall at 1.62 V where force raises test again, so this deck integrates with gear
.option method=gear

.control
save outp outn done pass code3 code2 code1 code0

* icarus runs once a process, so the transient is the only analysis
* no data record here, so the step limit only has to resolve the 100 ps clock edges and the comparator's decisions
tran 100p 1.69u 0 100p
wrdata stair.dat v(outp)-v(outn)
meas tran done_end find v(done) at=0.99u
meas tran pass_end find v(pass) at=0.99u
meas tran b3 find v(code3) at=0.99u
meas tran b2 find v(code2) at=0.99u
meas tran b1 find v(code1) at=0.99u
meas tran b0 find v(code0) at=0.99u
let half = supply / 2
let st_done1 = done_end gt half
let st_pass1 = pass_end gt half
let st_code1 = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
echo "st_done1 = $&st_done1"
echo "st_pass1 = $&st_pass1"
echo "st_code1 = $&st_code1"
echo "stair_ns1 = 1205"
echo "step_ns = 30"
.endc
