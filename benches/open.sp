PASQ open-output bench: collector-emitter voltages with the outputs unloaded, outside CI
* The design review's R4 case: wafer probe, an AC-coupled summing node or an unpowered next
* stage leaves the outputs unloaded. The fixture's 1 kOhm loads are raised to 1 MOhm and X is
* swept over +-1.25 FS in steps of 0.25 FS at Y = -1.25, -1, 0, +1, +1.25 FS.
* Printed (V): vce_max_v, the largest Vce of any HBT group; vce_f_max_v, the followers' alone;
* drop_min_v, the least load drop; vce_lowref_open_v, the largest Vce of any HBT group over the
* same sweeps with the reference off or low as well (below). Run once by hand at a corner:
*   signoff sim crossings/crossings.toml open --corner slow_cold --samples 0
.include fixture.sp
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
save vcc xdut.cp xdut.cn xdut.xcore.e1 xdut.xcore.e2 xdut.ey1 xdut.ey2 xdut.eo1 xdut.eo2
save xdut.xcore.dp xdut.xcore.dn xdut.xcore.qa xdut.xcore.qb xdut.xout.fc
alter rlp = 1e6
alter rln = 1e6
let xtop = 1.25 * vxfs
let xstep = 0.25 * vxfs
let vmax = 0
let vfmax = 0
let dmin = 10
let vlmax = 0
* ir: 1 leaves the fixture's 100 uA reference; then the outputs open with the reference off or
* low as well (design review "Review of the drawn core", C2): the source at 0 and 5 uA behind
* its 1 MOhm, and -1 for the pin open. With no load current through the followers R_F carries
* none, so this is the one state where nothing holds the load drop: vce_lowref_open_v.
foreach ir 1 0 5e-6 -1
  if $ir < 0
    alter iiref dc = 0
    alter riref = 1e12
  end
  if $ir < 1
    if $ir >= 0
      alter iiref dc = $ir
    end
  end
  foreach yv -1.25 -1 0 1 1.25
    let vyv = $yv * vyfs
    alter vyd dc = $&vyv
    dc vxd $&xtop -$&xtop -$&xstep
    let vf = vecmax(v(xdut.xout.fc) - v(xdut.eo1))
    let vf2 = vecmax(v(xdut.xout.fc) - v(xdut.eo2))
    let vd = vecmax(v(vcc) - v(xdut.xcore.dp))
    let vd2 = vecmax(v(vcc) - v(xdut.xcore.dn))
    let vq1 = vecmax(v(xdut.cp) - v(xdut.xcore.qa))
    let vq2 = vecmax(v(xdut.cn) - v(xdut.xcore.qa))
    let vq3 = vecmax(v(xdut.cp) - v(xdut.xcore.qb))
    let vq4 = vecmax(v(xdut.cn) - v(xdut.xcore.qb))
    let vx1 = vecmax(v(xdut.xcore.dp) - v(xdut.xcore.e1))
    let vx2 = vecmax(v(xdut.xcore.dn) - v(xdut.xcore.e2))
    let vy1 = vecmax(v(xdut.xcore.qa) - v(xdut.ey1))
    let vy2 = vecmax(v(xdut.xcore.qb) - v(xdut.ey2))
    let dp1 = vecmin(v(vcc) - v(xdut.cp))
    let dp2 = vecmin(v(vcc) - v(xdut.cn))
    foreach vn vf vf2 vd vd2 vq1 vq2 vq3 vq4 vx1 vx2 vy1 vy2
      if $ir = 1
        if $vn > vmax
          let vmax = $vn
        end
      else
        if $vn > vlmax
          let vlmax = $vn
        end
      end
    end
    if $ir = 1
      if vf > vfmax
        let vfmax = vf
      end
      if vf2 > vfmax
        let vfmax = vf2
      end
      if dp1 < dmin
        let dmin = dp1
      end
      if dp2 < dmin
        let dmin = dp2
      end
    end
    destroy $curplot
  end
end
echo "vce_max_v = $&vmax"
echo "vce_f_max_v = $&vfmax"
echo "drop_min_v = $&dmin"
echo "vce_lowref_open_v = $&vlmax"
.endc
.end
