input-referred noise of the receiver, 1 kHz to 1 GHz, with the photodiode model and the 100 ohm line
.include ../spice/rx_top.sp

vdd vdd 0 {vdd}
iiref vdd iref 50u

x1 inp inn outp outn iref test dac3 dac2 dac1 dac0 dac_en swap clk q vdd 0 rx_top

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
cpdp inp 0 150f
cpadp inp 0 50f
cpdn inn 0 150f
cpadn inn 0 50f

* 100 ohm differential line
rload outp outn 100

.control
set num_threads=1
op
noise v(outp,outn) ipdp dec 50 1k 1g 1000
ac lin 1 10meg 10meg
let z10 = mag(v(outp) - v(outn))
let vn = noise2.onoise_total
let in = vn/z10*1e6
let vnu = vn*1e6
echo "z_ohm = $&z10"
echo "vn_uv = $&vnu"
echo "in_rms_ua = $&in"

* per-device summaries, integrated and at 100 MHz, for the shares of the loop and the sinks
setplot noise2
print all
noise v(outp,outn) ipdp lin 1 100meg 100meg 1
ac lin 1 100meg 100meg
let z100 = mag(v(outp) - v(outn))
echo "z100_ohm = $&z100"
setplot noise3
print all

* output density for the datasheet, from a run without the per-device summary, which keeps a single point
noise v(outp,outn) ipdp dec 50 1k 1g
setplot previous
wrdata noise_density.dat onoise_spectrum
.endc
.end
