acquisition of the limiting-amplifier version's two offset loops from power-up with discharged capacitors, and after test mode is left
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp
.param ipd_p=100u ipd_n=20u

* the line carries the amplifier's input about 200 times over, so the default relative tolerance shows as steps of 20 mV
.options reltol=1e-5

* supply, references and photocurrents ramp together from zero, so every loop starts discharged
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iiref vdd iref dc 50u pwl(0 0 1u 50u)
iireflim vdd iref_lim dc 50u pwl(0 0 1u 50u)
ipdp vdd inp dc {ipd_p} pwl(0 0 1u {ipd_p})
ipdn vdd inn dc {ipd_n} pwl(0 0 1u {ipd_n})

x1 inp inn outp outn tbp tbn iref iref_lim test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_lim

* test mode from 80 us to 85 us from a logic driver
vtestin testin 0 dc 0 pwl(0 0 80u 0 80.001u {vdd} 85u {vdd} 85.001u 0)
rtest testin test 200

* dac off, comparator clock held
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* photodiode and pad capacitance, 100 ohm line, test pads
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f
rload outp outn 100
ctbp tbp 0 0.5p
ctbn tbn 0 0.5p

.control
set num_threads=1
save outp outn
echo "test_on_us = 80"
echo "test_off_us = 85"

* 100 ns steps resolve the amplifier's loop in its fast start, where it settles in a few hundred nanoseconds

* 100 uA on inp, then on inn
op
let final = 1000*(v(outp) - v(outn))
echo "vod_final_p_mv = $&final"
tran 50n 125u 0 100n
wrdata lim_acquisition_p.dat v(outp)-v(outn)

alterparam ipd_p = 20u
alterparam ipd_n = 100u
reset
op
let final = 1000*(v(outp) - v(outn))
echo "vod_final_n_mv = $&final"
tran 50n 125u 0 100n
wrdata lim_acquisition_n.dat v(outp)-v(outn)
.endc
.end
