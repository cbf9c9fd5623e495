* ----------------------------------------------------------------------------------------------
* alive.sp: least HBT unit currents, inputs to 1.25 FS
* ----------------------------------------------------------------------------------------------
* design review, "Review of the first circuit", R5: the bleeds
* Schematic only (--schematic): device probes, which the extraction renumbers.
.include fixture.sp
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
set num_threads=1
set numdgt=6
save xd
* one unit stands for its group (shared base and emitter)
save @q.xdut.xcore.xx.xq1a.qnpn13g2[ic] @q.xdut.xcore.xx.xq2a.qnpn13g2[ic]
save @q.xdut.xcore.xy.xq1a.qnpn13g2[ic] @q.xdut.xcore.xy.xq2a.qnpn13g2[ic]
save @q.xdut.xcore.xq.xd1a.qnpn13g2[ic] @q.xdut.xcore.xq.xd2a.qnpn13g2[ic]
save @q.xdut.xcore.xq.xq1a.qnpn13g2[ic] @q.xdut.xcore.xq.xq2a.qnpn13g2[ic]
save @q.xdut.xcore.xq.xq3a.qnpn13g2[ic] @q.xdut.xcore.xq.xq4a.qnpn13g2[ic]
save @q.xdut.xout.xf1a.qnpn13g2[ic] @q.xdut.xout.xf2a.qnpn13g2[ic]
let xtop = 1.25 * vxfs
let xstep = 0.25 * vxfs
* running least currents, in A, started far above any unit's current
let lo_x1 = 1
let lo_x2 = 1
let lo_y1 = 1
let lo_y2 = 1
let lo_d1 = 1
let lo_d2 = 1
let lo_q1 = 1
let lo_q2 = 1
let lo_q3 = 1
let lo_q4 = 1
let lo_f1 = 1
let lo_f2 = 1
let lo_fs = 1
foreach yv -1.25 -1 0 1 1.25
  let vyv = $yv * vyfs
  alter vyd dc = $&vyv
  let yout = abs($yv) gt 1.0001
  foreach half 0 1
    alter vxd dc = 0
    if $half = 0
      dc vxd 0 $&xtop $&xstep
    else
      dc vxd -$&xstep -$&xtop -$&xstep
    end
    let i_x1 = @q.xdut.xcore.xx.xq1a.qnpn13g2[ic]
    let i_x2 = @q.xdut.xcore.xx.xq2a.qnpn13g2[ic]
    let i_y1 = @q.xdut.xcore.xy.xq1a.qnpn13g2[ic]
    let i_y2 = @q.xdut.xcore.xy.xq2a.qnpn13g2[ic]
    let i_d1 = @q.xdut.xcore.xq.xd1a.qnpn13g2[ic]
    let i_d2 = @q.xdut.xcore.xq.xd2a.qnpn13g2[ic]
    let i_q1 = @q.xdut.xcore.xq.xq1a.qnpn13g2[ic]
    let i_q2 = @q.xdut.xcore.xq.xq2a.qnpn13g2[ic]
    let i_q3 = @q.xdut.xcore.xq.xq3a.qnpn13g2[ic]
    let i_q4 = @q.xdut.xcore.xq.xq4a.qnpn13g2[ic]
    let i_f1 = @q.xdut.xout.xf1a.qnpn13g2[ic]
    let i_f2 = @q.xdut.xout.xf2a.qnpn13g2[ic]
    * 1 where a point lies outside |X| <= 1, |Y| <= 1: 1 A added there keeps it out of lo_fs
    let outfs = ((abs(v(xd) / vxfs) gt 1.0001) + yout) gt 0
    foreach g x1 x2 y1 y2 d1 d2 q1 q2 q3 q4 f1 f2
      let m = vecmin(i_$g)
      if m < lo_$g
        let lo_$g = m
      end
      let m = vecmin(i_$g + outfs)
      if m < lo_fs
        let lo_fs = m
      end
    end
    destroy $curplot
  end
end
let lo = 1
foreach g x1 x2 y1 y2 d1 d2 q1 q2 q3 q4 f1 f2
  if lo_$g < lo
    let lo = lo_$g
  end
end
let ua = 1e6 * lo
echo "imin_ua = $&ua"
let ua = 1e6 * lo_fs
echo "imin_fs_ua = $&ua"
let ua = 1e6 * lo_x1
echo "imin_x1_ua = $&ua"
let ua = 1e6 * lo_x2
echo "imin_x2_ua = $&ua"
let ua = 1e6 * lo_y1
echo "imin_y1_ua = $&ua"
let ua = 1e6 * lo_y2
echo "imin_y2_ua = $&ua"
let ua = 1e6 * lo_d1
echo "imin_d1_ua = $&ua"
let ua = 1e6 * lo_d2
echo "imin_d2_ua = $&ua"
let ua = 1e6 * lo_q1
echo "imin_q1_ua = $&ua"
let ua = 1e6 * lo_q2
echo "imin_q2_ua = $&ua"
let ua = 1e6 * lo_q3
echo "imin_q3_ua = $&ua"
let ua = 1e6 * lo_q4
echo "imin_q4_ua = $&ua"
let ua = 1e6 * lo_f1
echo "imin_f1_ua = $&ua"
let ua = 1e6 * lo_f2
echo "imin_f2_ua = $&ua"
.endc
.end
