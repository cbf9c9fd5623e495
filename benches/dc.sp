PASQ dc bench: transfer curves at seven values, collector-emitter voltages and load drop
* Whole circuit in the fixture of fixture.sp (the specification's sources and loads).
* Seven X sweeps (Y held at -0.8 .. +0.8 in six steps, 0 included) and seven Y sweeps, each
* swept to +-1.25 FS; a grid of the +-1, +-1.25 FS corners for vce_max only.
* Writes transfer.dat; measure/transfer.py turns it into nl, offset, da, dr, cx, vce_max.
.include fixture.sp
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
save outp outn vcc xd yd xdut.cp xdut.cn xdut.ex1 xdut.ex2 xdut.ey1 xdut.ey2 xdut.eo1 xdut.eo2
save xdut.xcore.dp xdut.xcore.dn xdut.xcore.qa xdut.xcore.qb xdut.xout.fc1 xdut.xout.fc2
save @q.xdut.xcore.xx.xq1a.qnpn13g2[ic] @q.xdut.xcore.xx.xq1b.qnpn13g2[ic]
save @q.xdut.xcore.xx.xq1c.qnpn13g2[ic] @q.xdut.xcore.xx.xq1d.qnpn13g2[ic]
save @q.xdut.xcore.xx.xq2a.qnpn13g2[ic] @q.xdut.xcore.xx.xq2b.qnpn13g2[ic]
save @q.xdut.xcore.xx.xq2c.qnpn13g2[ic] @q.xdut.xcore.xx.xq2d.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
set appendwrite
let vxfs = 0.70
let vyfs = 0.52
* kind 0: X swept over +-1.25 FS in steps of 0.025 FS, Y held at one of seven values;
* kind 1: Y swept likewise, X held; kind 2: X over +-1.25 FS in steps of 0.25 FS at
* Y = +-1 and +-1.25 FS, for vce_max and drop_min only.
* Each curve runs in two halves outward from 0 (0 .. +1.25 FS, then -1 step .. -1.25 FS), so
* that every sweep starts from the balanced point and walks to the hard ends.
let n = 0
while n < 36
  let c = floor(n / 2)
  let half = n - 2 * c
  if c < 7
    let k = 0
    let h = (c - 3) * 0.8 / 3
  else
    if c < 14
      let k = 1
      let h = (c - 10) * 0.8 / 3
    else
      let k = 2
      let h = 1.25
      if c = 14
        let h = -1.25
      end
      if c = 15
        let h = -1
      end
      if c = 16
        let h = 1
      end
    end
  end
  if k = 1
    let vxv = h * vxfs
    alter vxd dc = $&vxv
    if half = 0
      dc vyd 0 0.65 0.013
    else
      dc vyd -0.013 -0.65 -0.013
    end
    let xin = 0 * v(outp) + h
    let yin = v(yd) / vyfs
  else
    let vyv = h * vyfs
    alter vyd dc = $&vyv
    alter vxd dc = 0
    if k = 0
      if half = 0
        dc vxd 0 0.875 0.0175
      else
        dc vxd -0.0175 -0.875 -0.0175
      end
    else
      if half = 0
        dc vxd 0 0.875 0.175
      else
        dc vxd -0.175 -0.875 -0.175
      end
    end
    let xin = v(xd) / vxfs
    let yin = 0 * v(outp) + h
  end
  let kind = 0 * v(outp) + k
  let vod = v(outp) - v(outn)
  let ix1 = @q.xdut.xcore.xx.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xx.xq1b.qnpn13g2[ic] + @q.xdut.xcore.xx.xq1c.qnpn13g2[ic] + @q.xdut.xcore.xx.xq1d.qnpn13g2[ic]
  let ix2 = @q.xdut.xcore.xx.xq2a.qnpn13g2[ic] + @q.xdut.xcore.xx.xq2b.qnpn13g2[ic] + @q.xdut.xcore.xx.xq2c.qnpn13g2[ic] + @q.xdut.xcore.xx.xq2d.qnpn13g2[ic]
  let vce_d1 = v(vcc) - v(xdut.xcore.dp)
  let vce_d2 = v(vcc) - v(xdut.xcore.dn)
  let vce_q1 = v(xdut.cp) - v(xdut.xcore.qa)
  let vce_q2 = v(xdut.cn) - v(xdut.xcore.qa)
  let vce_q3 = v(xdut.cp) - v(xdut.xcore.qb)
  let vce_q4 = v(xdut.cn) - v(xdut.xcore.qb)
  let vce_x1 = v(xdut.xcore.dp) - v(xdut.ex1)
  let vce_x2 = v(xdut.xcore.dn) - v(xdut.ex2)
  let vce_y1 = v(xdut.xcore.qa) - v(xdut.ey1)
  let vce_y2 = v(xdut.xcore.qb) - v(xdut.ey2)
  let vce_f1 = v(xdut.xout.fc1) - v(xdut.eo1)
  let vce_f2 = v(xdut.xout.fc2) - v(xdut.eo2)
  let drop_p = v(vcc) - v(xdut.cp)
  let drop_n = v(vcc) - v(xdut.cn)
  wrdata transfer.dat kind xin yin vod ix1 ix2 vce_d1 vce_d2 vce_q1 vce_q2 vce_q3 vce_q4 vce_x1 vce_x2 vce_y1 vce_y2 vce_f1 vce_f2 drop_p drop_n
  destroy $curplot
  let n = n + 1
end
.endc
.end
