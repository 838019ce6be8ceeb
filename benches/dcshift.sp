differential output shift with the offset loop active, and the saturation margins of the loop and the core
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

* core reference devices
* one finger of each core device at the core's own terminal voltages, copied from named nets, because the
* extracted core's devices are renumbered and cannot be probed. Each copy draws its current from its sources.
ezpd zpd 0 x1.o1n 0 1
ezpg zpg 0 inp 0 1
ezps zps 0 x1.xin.tail 0 1
xzp zpd zpg zps 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ezmd zmd 0 x1.o1p 0 1
ezmg zmg 0 inn 0 1
xzm zmd zmg zps 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
eztg ztg 0 x1.ibin 0 1
xzt zps ztg 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
ezsgp zsgp 0 x1.snkp 0 1
ezssp zssp 0 x1.xin.sinkp 0 1
xzsp zpg zsgp zssp 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
ezsgn zsgn 0 x1.snkn 0 1
ezssn zssn 0 x1.xin.sinkn 0 1
xzsn zmg zsgn zssn 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop reference devices
* one finger of each loop device at the loop's terminal voltages, copied from its labelled nets in the same way,
* since the extracted loop is renumbered as well. Each is named after the device whose margin it stands for.
elibota libota 0 x1.ibota 0 1
eltail ltail 0 x1.xloop.tail 0 1
elvref lvref 0 x1.xloop.vref 0 1
elmir lmir 0 x1.xloop.mir 0 1
elint lint 0 x1.xloop.int 0 1
eloutp loutp 0 outp 0 1
eloutn loutn 0 outn 0 1
elctl lctl 0 x1.xloop.ctl 0 1
elrepn lrepn 0 x1.xloop.repn 0 1
elrepp lrepp 0 x1.xloop.repp 0 1
eldsub ldsub 0 x1.xloop.dsub 0 1
elt1 lt1 0 x1.xloop.t1 0 1
elt2 lt2 0 x1.xloop.t2 0 1
elqn0 lqn0 0 x1.xloop.qn0 0 1
elqp0 lqp0 0 x1.xloop.qp0 0 1
els3 ls3 0 x1.xloop.s3 0 1
els4 ls4 0 x1.xloop.s4 0 1
els5 ls5 0 x1.xloop.s5 0 1
els6 ls6 0 x1.xloop.s6 0 1
els7 ls7 0 x1.xloop.s7 0 1
els8 ls8 0 x1.xloop.s8 0 1
els9 ls9 0 x1.xloop.s9 0 1
xloop_xb0 libota libota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloop_xb1 ltail libota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloop_xb2 lvref libota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloop_xm1 lmir loutp ltail 0 sky130_fd_pr__nfet_01v8 w=1.5 l=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xloop_xm2 lint loutn ltail 0 sky130_fd_pr__nfet_01v8 w=1.5 l=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xloop_xn1 ldsub ldsub lt1 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop_xn2 lrepp ldsub lt2 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop_xrn lrepn lrepn lqn0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop_xrp lrepp lrepp lqp0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop_xm3 lmir lmir ls3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloop_xm4 lint lmir ls4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloop_xm5 lvref lvref ls5 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloop_xm6 lrepn lctl ls6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloop_xm7 ldsub lctl ls7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloop_xm8 lrepp lvref ls8 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloop_xm9 lrepp lvref ls9 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

  * vds - vdsat of the loop and the core through their reference devices, and of the dac in test mode
  let margin_case = 1e9
  set worst_case = none
  foreach dev xb0 xb1 xb2 xm1 xm2 xn1 xn2 xrn xrp
    let margin = 1000*(abs(@m.xloop_{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xloop_{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
    set device = xloop.{$dev}
    echo "loop margin in case $k on $device, mV: $&margin"
.include smallest_margin.inc
  end
  foreach dev xm3 xm4 xm5 xm6 xm7 xm8 xm9
    let margin = 1000*(abs(@m.xloop_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xloop_{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    set device = xloop.{$dev}
    echo "loop margin in case $k on $device, mV: $&margin"
.include smallest_margin.inc
  end
  foreach dev xzp xzm xzt xzsp xzsn
    let margin = 1000*(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    set device = core.{$dev}
.include smallest_margin.inc
  end
  if $k = 3
    foreach dev xs0a xs1a xs1b xs2a xs2b xs2c xs2d xs3a xs3b xs3c xs3d xs3e xs3f xs3g xs3h
      let margin = 1000*(abs(@m.x1.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
      set device = xdac.{$dev}
.include smallest_margin.inc
    end
  end
  let vod_mv = 1000*vod[$k]
  echo "vod_case{$k}_mv = $&vod_mv"
  echo "margin_case{$k}_mv = $&margin_case"
  echo "smallest margin in case $k on $worst_case"

  let pair_p = 1000*(@m.xzp.msky130_fd_pr__nfet_01v8[vds] - @m.xzp.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_n = 1000*(@m.xzm.msky130_fd_pr__nfet_01v8[vds] - @m.xzm.msky130_fd_pr__nfet_01v8[vdsat])
  let tail = 1000*(@m.xzt.msky130_fd_pr__nfet_01v8[vds] - @m.xzt.msky130_fd_pr__nfet_01v8[vdsat])
  let sink_p = 1000*(@m.xzsp.msky130_fd_pr__nfet_01v8[vds] - @m.xzsp.msky130_fd_pr__nfet_01v8[vdsat])
  let sink_n = 1000*(@m.xzsn.msky130_fd_pr__nfet_01v8[vds] - @m.xzsn.msky130_fd_pr__nfet_01v8[vdsat])
  echo "core margins in case $k, mV: pair $&pair_p $&pair_n, tail $&tail, sinks $&sink_p $&sink_n"
end

.include worst_shift.inc
echo "margin_min_mv = $&margin_all"
echo "smallest margin overall on $worst_all"
echo "shift_mv = $&shift_mv"
.endc
.end
