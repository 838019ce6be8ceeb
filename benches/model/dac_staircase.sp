test-mode dac staircase and bench current step, for the model parameters
.include ../../spice/rx_top.sp
.include ../receiver.inc

* no light, the step sources add a known differential current
.param istep = 0 d3 = 0 d2 = 0 d1 = 0 d0 = 0
ipdp vdd inp {max(istep, 0)}
ipdn vdd inn {max(-istep, 0)}

* digital inputs through the kit's buffers, as the sequencer drives them
vtest_in test_in 0 {vdd}
vdac_en_in dac_en_in 0 {vdd}
vdac3_in dac3_in 0 {d3 * vdd}
vdac2_in dac2_in 0 {d2 * vdd}
vdac1_in dac1_in 0 {d1 * vdd}
vdac0_in dac0_in 0 {d0 * vdd}
vswap_in swap_in 0 0
vclk_in clk_in 0 0
xbtest test_in 0 0 vdd vdd test sky130_fd_sc_hd__buf_2
xbdac_en dac_en_in 0 0 vdd vdd dac_en sky130_fd_sc_hd__buf_2
xbdac3 dac3_in 0 0 vdd vdd dac3 sky130_fd_sc_hd__buf_2
xbdac2 dac2_in 0 0 vdd vdd dac2 sky130_fd_sc_hd__buf_2
xbdac1 dac1_in 0 0 vdd vdd dac1 sky130_fd_sc_hd__buf_2
xbdac0 dac0_in 0 0 vdd vdd dac0 sky130_fd_sc_hd__buf_2
xbswap swap_in 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* staircase, every code from its own operating point
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam d3 = $&bit3
  alterparam d2 = $&bit2
  alterparam d1 = $&bit1
  alterparam d0 = $&bit0
  reset
  op
  let vod = v(outp) - v(outn)
  echo "vod_code$&code = $&vod"
  destroy all
  let code = code + 1
end

* known bench step of plus and minus 1 uA at codes 7 and 8
foreach code 7 8
  if $code eq 7
    alterparam d3 = 0
    alterparam d2 = 1
    alterparam d1 = 1
    alterparam d0 = 1
  else
    alterparam d3 = 1
    alterparam d2 = 0
    alterparam d1 = 0
    alterparam d0 = 0
  end
  alterparam istep = 1e-6
  reset
  op
  let vod = v(outp) - v(outn)
  echo "vod_step_plus$code = $&vod"
  destroy all
  alterparam istep = -1e-6
  reset
  op
  let vod = v(outp) - v(outn)
  echo "vod_step_minus$code = $&vod"
  destroy all
end
echo "step_a = 1e-6"
.endc
.end
