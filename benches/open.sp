* ----------------------------------------------------------------------------------------------
* open.sp: HBT Vce with the outputs unloaded, outside CI
* ----------------------------------------------------------------------------------------------
* design review's R4: wafer probe, an AC-coupled summing node or an unpowered next stage
.include fixture.sp
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
save vcc xdut.cp xdut.cn xdut.xcore.e1 xdut.xcore.e2 xdut.ey1 xdut.ey2 xdut.eo1 xdut.eo2
save xdut.xcore.dp xdut.xcore.dn xdut.xcore.qa xdut.xcore.qb xdut.xout.fc
* loads raised to 1 MOhm
alter rlp = 1e6
alter rln = 1e6
let xtop = 1.25 * vxfs
let xstep = 0.25 * vxfs
let vmax = 0
let vfmax = 0
let dmin = 10
let vlmax = 0
* ir: 1 the fixture's 100 uA; 0 and 5 uA behind 1 MOhm; -1 the pin open (design review,
* "Review of the drawn core", C2). Open outputs leave R_F no current: nothing holds the drop.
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
