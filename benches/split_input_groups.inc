* a group's share is the offset that goes away when its devices are set to their mean
* groups are matched one after another, and what is left at the end belongs to the tail mirror
.control
set previous = $&open_ua
set names = ( pair loads rf sinks )
foreach k 1 2 3 4
  set group = $names[$k]
  if $k = 1
    let mean = (@m.xin.x1.xm1a.msky130_fd_pr__nfet_01v8[delvto] + @m.xin.x1.xm1b.msky130_fd_pr__nfet_01v8[delvto] + @m.xin.x1.xm2a.msky130_fd_pr__nfet_01v8[delvto] + @m.xin.x1.xm2b.msky130_fd_pr__nfet_01v8[delvto])/4
    foreach dev xm1a xm1b xm2a xm2b
      alter @m.xin.x1.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $&mean
    end
  end
  if $k = 4
    let mean = (@m.xin.x1.xmsp.msky130_fd_pr__nfet_01v8[delvto] + @m.xin.x1.xmsn.msky130_fd_pr__nfet_01v8[delvto])/2
    foreach dev xmsp xmsn
      alter @m.xin.x1.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $&mean
    end
  end
  if $k = 2
    set resistors = ( xrdp xrdn )
  end
  if $k = 3
    set resistors = ( xrfp xrfn )
  end
  if $k = 4
    set resistors = ( xrsp0 xrsp1 xrsp2 xrsp3 xrsn0 xrsn1 xrsn2 xrsn3 )
  end
  if $k > 1
    foreach part rbody rhead
      let total = 0
      let count = 0
      foreach res $resistors
        let total = total + @r.xin.x1.{$res}.x0.{$part}[resistance]
        let count = count + 1
      end
      let mean = total / count
      foreach res $resistors
        alter @r.xin.x1.{$res}.x0.{$part}[resistance] = $&mean
      end
    end
  end

  op
  let value = v(outp) - v(outn)
  set low = $&value
  alter vdac3 dc = $vs
  alter vdac2 dc = 0
  alter vdac1 dc = 0
  alter vdac0 dc = 0
  op
  let high = v(outp) - v(outn)
  alter vdac3 dc = 0
  alter vdac2 dc = $vs
  alter vdac1 dc = $vs
  alter vdac0 dc = $vs
  let left = (high + $low)/(high - $low)
  let share = $previous - left
  echo "{$group}_ua = $&share"
  set {$group}_result = $&share
  set previous = $&left
end

echo "rest_ua = $previous"
set rest_result = $previous
.endc
