PASQ dc bench: transfer curves at seven values, collector-emitter voltages and load drop
* Whole circuit in the fixture of fixture.sp (the specification's sources and loads).
* Seven X sweeps (Y held at -0.8 .. +0.8 in six steps, 0 included) and seven Y sweeps, each
* swept to +-1.25 FS; a grid of the +-1, +-1.25 FS corners for vce_max, drop_min and fs_mv.
* Every input level is a multiple of the fixture's full scales vxfs and vyfs, read here as
* constant vectors (.csparam); numdgt 15 hands the sweep limits to the dc lines unrounded.
* The reference current (design review "Review of the drawn core", C2): after those sweeps, at
* 100 uA, the reference source steps to 0, 5, 14 and 50 uA behind its 1 MOhm (kind 3; the pin
* then carries ~2 uA more through the 1 MOhm), and then the pin is left open (kind 4: no source,
* no 1 MOhm); at each, X at -1.25, 0, +1.25 FS at Y = -1.25, 0, +1.25 FS, for vce_max only.
* Writes transfer.dat (a column iref holds the reference source's value); measure/transfer.py
* turns it into nl, nl_fs, fs, offset, da, dr, cx, vce_max, drop_min and vce_lowref.
* Only nets are probed, no device: the drawn core's extraction renumbers its devices and
* flattens the nets inside its sub-instances, and keeps the nets of pasq_core (dp, dn, qa, qb,
* e1, e2) and its ports. The X pair's currents are read as the drops on the two halves of R_X,
* vrx1 = V(e1) - V(ex) and vrx2 = V(e2) - V(ex); the least device currents at overdrive are
* alive.sp's, on the schematic.
.include fixture.sp
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
save outp outn vcc xd yd xdut.cp xdut.cn xdut.xcore.e1 xdut.xcore.e2 xdut.ex xdut.ey1 xdut.ey2
save xdut.eo1 xdut.eo2 xdut.xcore.dp xdut.xcore.dn xdut.xcore.qa xdut.xcore.qb xdut.xout.fc
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=15
* sweep limits and steps in volts: +-1.25 FS in steps of 0.025 FS (kinds 0, 1), 0.25 FS (kind 2)
* and 1.25 FS (kinds 3, 4)
let xtop = 1.25 * vxfs
let xstep = 0.025 * vxfs
let xcoarse = 0.25 * vxfs
let ytop = 1.25 * vyfs
let ystep = 0.025 * vyfs
* kind 0: X swept over +-1.25 FS in steps of 0.025 FS, Y held at one of seven values;
* kind 1: Y swept likewise, X held; kind 2: X over +-1.25 FS in steps of 0.25 FS at
* Y = +-1 and +-1.25 FS, for vce_max, drop_min and fs_mv (its (+-1, +-1) points) only.
* Each curve runs in two halves outward from 0 (0 .. +1.25 FS, then -1 step .. -1.25 FS), so
* that every sweep starts from the balanced point and walks to the hard ends.
* kinds 3 and 4 (n from 36): five reference settings, three sweeps each (Y = -1.25, 0, +1.25
* FS), X over -1.25 .. +1.25 FS in steps of 1.25 FS.
* iref: the reference source's value, in A (100 uA but for kinds 3 and 4)
let irv = 100e-6
let refs = vector(5)
let refs[0] = 0
let refs[1] = 5e-6
let refs[2] = 14e-6
let refs[3] = 50e-6
let refs[4] = 0
let n = 0
while n < 51
  let c = floor(n / 2)
  let half = n - 2 * c
  if n >= 36
    let s = floor((n - 36) / 3)
    let k = 3 + floor(s / 4)
    let h = (n - 36 - 3 * s - 1) * 1.25
    let irv = refs[s]
    alter iiref dc = $&irv
    if k = 4
      alter riref = 1e12
    end
  else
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
  end
  if k = 1
    let vxv = h * vxfs
    alter vxd dc = $&vxv
    if half = 0
      dc vyd 0 $&ytop $&ystep
    else
      dc vyd -$&ystep -$&ytop -$&ystep
    end
    let xin = 0 * v(outp) + h
    let yin = v(yd) / vyfs
  else
    let vyv = h * vyfs
    alter vyd dc = $&vyv
    alter vxd dc = 0
    if k = 0
      if half = 0
        dc vxd 0 $&xtop $&xstep
      else
        dc vxd -$&xstep -$&xtop -$&xstep
      end
    end
    if k = 2
      if half = 0
        dc vxd 0 $&xtop $&xcoarse
      else
        dc vxd -$&xcoarse -$&xtop -$&xcoarse
      end
    end
    if k > 2
      dc vxd -$&xtop $&xtop $&xtop
    end
    let xin = v(xd) / vxfs
    let yin = 0 * v(outp) + h
  end
  let kind = 0 * v(outp) + k
  let iref = 0 * v(outp) + irv
  let vod = v(outp) - v(outn)
  let vrx1 = v(xdut.xcore.e1) - v(xdut.ex)
  let vrx2 = v(xdut.xcore.e2) - v(xdut.ex)
  let vce_d1 = v(vcc) - v(xdut.xcore.dp)
  let vce_d2 = v(vcc) - v(xdut.xcore.dn)
  let vce_q1 = v(xdut.cp) - v(xdut.xcore.qa)
  let vce_q2 = v(xdut.cn) - v(xdut.xcore.qa)
  let vce_q3 = v(xdut.cp) - v(xdut.xcore.qb)
  let vce_q4 = v(xdut.cn) - v(xdut.xcore.qb)
  let vce_x1 = v(xdut.xcore.dp) - v(xdut.xcore.e1)
  let vce_x2 = v(xdut.xcore.dn) - v(xdut.xcore.e2)
  let vce_y1 = v(xdut.xcore.qa) - v(xdut.ey1)
  let vce_y2 = v(xdut.xcore.qb) - v(xdut.ey2)
  let vce_f1 = v(xdut.xout.fc) - v(xdut.eo1)
  let vce_f2 = v(xdut.xout.fc) - v(xdut.eo2)
  let drop_p = v(vcc) - v(xdut.cp)
  let drop_n = v(vcc) - v(xdut.cn)
  wrdata transfer.dat kind iref xin yin vod vrx1 vrx2 vce_d1 vce_d2 vce_q1 vce_q2 vce_q3 vce_q4 vce_x1 vce_x2 vce_y1 vce_y2 vce_f1 vce_f2 drop_p drop_n
  destroy $curplot
  let n = n + 1
end
.endc
.end
