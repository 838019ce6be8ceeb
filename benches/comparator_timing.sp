comparator decision time 10 uV above its threshold, against the sequencer's sampling edge
.include ../spice/comparator.sp

.csparam vsupply = {vdd}

.param vd = 0 vsq = 0
.param vcm = {vdd - 0.2}
vsup vdd 0 {vdd}

* inputs from the 25 ohm buffer outputs, vsq alternates the sign every 10 ns
vp sp 0 pulse({vcm + (vd - vsq/2)/2} {vcm + (vd + vsq/2)/2} 10n 100p 100p 9.9n 20n)
vn sn 0 pulse({vcm - (vd - vsq/2)/2} {vcm - (vd + vsq/2)/2} 10n 100p 100p 9.9n 20n)
rp sp inp 25
rn sn inn 25

* 100 MHz clock from 50 ohm, first decision at the falling edge at 5 ns
vclk sclk 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclk sclk clk 50
vtest test 0 {vdd}
vswap swap 0 0

x1 inp inn clk swap test q vdd 0 comparator
xload q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set failed = 0
let vhalf = vsupply / 2
set vhalf = "$&vhalf"

* threshold with swap low, searched to 1.2 uV
save v(q)
set low = -20e-3
set high = 20e-3
repeat 15
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 20p 20n
  let qlast = -1
  meas tran qlast find v(q) at=19n
  if qlast lt -0.5
    let count = $failed + 1
    set failed = "$&count"
  end
  if qlast gt $vhalf
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
let threshold = ($low + $high) / 2
if abs(threshold) gt 19.9e-3
  let count = $failed + 1
  set failed = "$&count"
end
set threshold = "$&threshold"

* one decision 10 mV below the threshold, then one 10 uV above it
* the sequencer takes q at the next falling edge, so the margin is the time left until then
alterparam vsq = 10e-3
let vd_slow = $threshold + 10e-6 - 5e-3
set vd_slow = "$&vd_slow"
alterparam vd = $vd_slow
reset
save v(q) v(clk)
tran 5p 26n
let tdecide = -1
let tdeciding = -1
let tsample = -1
meas tran tdecide trig v(clk) val=$vhalf fall=2 targ v(q) val=$vhalf rise=last
meas tran tdeciding when v(clk)=$vhalf fall=2
meas tran tsample when v(clk)=$vhalf fall=3
if tdecide le 0 | tdeciding lt 0 | tsample lt 0
  let count = $failed + 1
  set failed = "$&count"
  let margin = -1
else
  let margin = tsample - tdeciding - tdecide
end

let threshold_mv = $threshold * 1e3
let decision_ns = tdecide * 1e9
let sample_margin_ns = margin * 1e9
echo "threshold_mv = $&threshold_mv"
echo "decision_ns = $&decision_ns"
echo "sample_margin_ns = $&sample_margin_ns"
echo "failed_measures = $failed"
.endc
.end
