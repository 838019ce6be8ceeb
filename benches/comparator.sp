comparator offset, delay, kickback and noise estimate
.include ../spice/comparator.sp

.csparam vsupply = {vdd}

.param vd = 0 vsq = 0 sw = 0 clkidle = 1 rforce = 1e12
.param vcm = {vdd - 0.2}
vsup vdd 0 {vdd}

* inputs from the 25 ohm buffer outputs, vsq alternates the sign every 10 ns
vp sp 0 ac 1 pulse({vcm + (vd - vsq/2)/2} {vcm + (vd + vsq/2)/2} 10n 100p 100p 9.9n 20n)
vn sn 0 pulse({vcm - (vd - vsq/2)/2} {vcm - (vd + vsq/2)/2} 10n 100p 100p 9.9n 20n)
rp sp inp 25
rn sn inn 25

* 100 MHz clock from 50 ohm, first decision at the falling edge at 5 ns
vclk sclk 0 pulse({vdd * clkidle} 0 5n 100p 100p 4.9n 10n)
rclk sclk clk 50
vtest test 0 {vdd}
vswap swap 0 {sw * vdd}

x1 inp inn clk swap test q vdd 0 comparator
xload q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2

* noiseless holds that freeze the pre-amplifying phase for .noise, open otherwise
vhold hold 0 {vdd - 0.25}
rh1 x1.di1 hold {rforce} noisy=0
rh2 x1.di2 hold {rforce} noisy=0
rh3 x1.op vdd {rforce} noisy=0
rh4 x1.on vdd {rforce} noisy=0

.control
set num_threads=1
set failed = 0
let vhalf = vsupply / 2
let vtrip = vsupply - 0.5
set vhalf = "$&vhalf"
set vtrip = "$&vtrip"

* threshold search with swap low, then high
save v(q)
foreach order 0 1
  alterparam sw = $order
  set low = -20e-3
  set high = 20e-3
  repeat 11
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
    let decision = qlast gt $vhalf
    if $order eq 1
      let decision = qlast lt $vhalf
    end
    if decision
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
  set threshold$order = "$&threshold"
end

* decisions alternating 5 mV either side of the threshold
alterparam sw = 0
alterparam vd = $threshold0
alterparam vsq = 10e-3
reset
save v(q) v(clk) v(inp) v(inn) v(x1.ckd) v(x1.di1)
tran 5p 40n
let trise = -1
let tfall = -1
let kick_high = -1
let kick_low = 1
let kick_cm = -1
let tint = -1
meas tran trise trig v(clk) val=$vhalf fall=4 targ v(q) val=$vhalf rise=last
meas tran tfall trig v(clk) val=$vhalf fall=3 targ v(q) val=$vhalf fall=last
meas tran tint trig v(x1.ckd) val=$vhalf rise=3 targ v(x1.di1) val=$vtrip fall=3
let vdiff = v(inp) - v(inn) - $threshold0
let vcm_dev = abs((v(inp) + v(inn)) / 2 - (vsupply - 0.2))
meas tran kick_high max vdiff from=4n to=40n
meas tran kick_low min vdiff from=4n to=40n
meas tran kick_cm max vcm_dev from=4n to=40n
if trise lt 0 | tfall lt 0 | tint lt 0 | kick_high lt 0 | kick_cm lt 0
  let count = $failed + 1
  set failed = "$&count"
end
let delay = max(trise, tfall)
set delay = "$&delay"
set tint = "$&tint"
let kick = max(kick_high - 5e-3, -kick_low - 5e-3)
set kick = "$&kick"
set kick_cm = "$&kick_cm"
destroy all

* noise estimate
* devices are silent in transient, so the pre-amplifying phase is frozen at its operating point
* and its input-referred .noise is weighted by the integration window
alterparam vd = 0
alterparam vsq = 0
alterparam clkidle = 0
alterparam rforce = 10
reset
noise v(x1.di1, x1.di2) vp dec 20 1k 20g
setplot noise1
let sinc_arg = pi * frequency * $tint
let window = (sin(sinc_arg) / sinc_arg)^2
let density = inoise_spectrum^2 * window
let noise_rms = sqrt(integ(density)[length(density) - 1])
if noise_rms le 0
  let count = $failed + 1
  set failed = "$&count"
end

let offset_mv = $threshold0 * 1e3
let offset_swap_mv = $threshold1 * 1e3
let residual_mv = ($threshold0 + $threshold1) / 2 * 1e3
let delay_ps = $delay * 1e12
let kick_mv = $kick * 1e3
let kick_cm_mv = $kick_cm * 1e3
let tint_ps = $tint * 1e12
let noise_estimate_mv = noise_rms * 1e3
echo "offset_mv = $&offset_mv"
echo "offset_swap_mv = $&offset_swap_mv"
echo "residual_mv = $&residual_mv"
echo "delay_ps = $&delay_ps"
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "tint_ps = $&tint_ps"
echo "noise_estimate_mv = $&noise_estimate_mv"
echo "failed_measures = $failed"
.endc
.end
