differential output shift with the offset loop active, and the saturation margins of the loop
.include ../spice/rx_top.sp
.include receiver.inc

* photocurrents
ipdp vdd inp 0
ipdn vdd inn 0

* receive mode, dac code 8 for the test-mode case
vtest test 0 0
vdacen dac_en 0 0
vdac3 dac3 0 {vdd}
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vswap swap 0 0
vclk clk 0 0

.control
set num_threads=1
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0
let vod = vector(4)
let margin_all = 1e9
set worst_all = none

* cases: 0 no light, 1 100 uA on inp and 20 uA on inn, 2 the reverse, 3 test mode with the dac at code 8
foreach k 0 1 2 3
  if $k = 1
    alter ipdp dc = 100u
    alter ipdn dc = 20u
  end
  if $k = 2
    alter ipdp dc = 20u
    alter ipdn dc = 100u
  end
  if $k = 3
    alter ipdp dc = 0
    alter ipdn dc = 0
    alter vtest dc = $vs
    alter vdacen dc = $vs
  end
  op
  if $k = 0
    let vsupply = v(vdd)
    set vs = $&vsupply
  end
  let vod[$k] = v(outp) - v(outn)

  * smallest vds - vdsat over the loop devices and the sinks, in test mode also the dac sources and the input stage
  let margin_case = 1e9
  set worst_case = none
  foreach dev xb0 xb1 xb2 xm1 xm2 xn1 xn2 xrn xrp
    let m = 1000*(abs(@m.x1.xloop.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xloop.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
    if m < margin_case
      let margin_case = m
      set worst_case = xloop.{$dev}
    end
  end
  foreach dev xm3 xm4 xm5 xm6 xm7 xm8 xm9
    let m = 1000*(abs(@m.x1.xloop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xloop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m < margin_case
      let margin_case = m
      set worst_case = xloop.{$dev}
    end
  end
  foreach dev xmsp xmsn
    let m = 1000*(abs(@m.x1.xin.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xin.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
    if m < margin_case
      let margin_case = m
      set worst_case = xin.{$dev}
    end
  end
  if $k = 3
    foreach dev xs0a xs1a xs1b xs2a xs2b xs2c xs2d xs3a xs3b xs3c xs3d xs3e xs3f xs3g xs3h
      let m = 1000*(abs(@m.x1.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
      if m < margin_case
        let margin_case = m
        set worst_case = xdac.{$dev}
      end
    end
    foreach dev xmt xm1a xm1b xm2a xm2b
      let m = 1000*(abs(@m.x1.xin.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xin.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
      if m < margin_case
        let margin_case = m
        set worst_case = xin.{$dev}
      end
    end
  end
  let vod_mv = 1000*vod[$k]
  echo "vod_case{$k}_mv = $&vod_mv"
  echo "margin_case{$k}_mv = $&margin_case"
  echo "smallest margin in case $k on $worst_case"
  if margin_case < margin_all
    let margin_all = margin_case
    set worst_all = $worst_case
  end
end

* shift, the larger of the two orders
let shift_p = abs(vod[1] - vod[0])
let shift_n = abs(vod[2] - vod[0])
let shift = shift_p
if shift_n > shift_p
  let shift = shift_n
end
let shift_mv = 1000*shift
echo "margin_min_mv = $&margin_all"
echo "smallest margin overall on $worst_all"
echo "shift_mv = $&shift_mv"
.endc
.end
