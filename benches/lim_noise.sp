input-referred noise of the limiting-amplifier version, 1 kHz to 1 GHz, with the photodiode model and the 100 ohm line
.include ../spice/rx_top.sp
.include ../spice/rx_lim.sp
.include lim_receiver.inc

* receive mode
vtest test 0 0
vswap swap 0 0
vclk clk 0 0
vdacen dac_en 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* photodiodes, differential test current of 1 A
ipdp vdd inp dc 0 ac 0.5
ipdn inn vdd dc 0 ac 0.5

.control
set num_threads=1
op
noise v(outp,outn) ipdp dec 50 1k 1g
ac lin 1 10meg 10meg
let z10 = mag(v(outp) - v(outn))
let vn = noise2.onoise_total
let in = vn/z10*1e6
let vnu = vn*1e6
echo "z_ohm = $&z10"
echo "vn_uv = $&vnu"
echo "in_rms_ua = $&in"
.endc
.end
