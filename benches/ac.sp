* ----------------------------------------------------------------------------------------------
* ac.sp: X response, X port impedance, core node poles
* ----------------------------------------------------------------------------------------------
.include fixture.sp
vxd xd 0 dc 0 ac 1
vyd yd 0 dc 0
* probe currents, AC only
iprd xdut.xcore.dp xdut.xcore.dn dc 0 ac 0
iprc xdut.cp xdut.cn dc 0 ac 0

.control
save outp outn xp xn xsp xsn xdut.cp xdut.cn xdut.xcore.dp xdut.xcore.dn
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=15
* pin currents through the fixture's source resistors
let rsp = @rxp[resistance]
let rsn = @rxn[resistance]
foreach yv 1 -1 0.27 -0.27
  let yfs = $yv
  let vyv = yfs * vyfs
  alter vyd dc = $&vyv
  alter @iprd[acmag] = 0
  alter @iprc[acmag] = 0
  * 1. gain and differential impedance
  alter @vxd[acmag] = 1
  alter @vxcm[acmag] = 0
  ac dec 50 10meg 100g
  let y = 0 * real(frequency) + yfs
  let g = v(outp) - v(outn)
  let g_re = real(g)
  let g_im = imag(g)
  let ixp = (v(xsp) - v(xp)) / rsp
  let ixn = (v(xsn) - v(xn)) / rsn
  let zdm = (v(xp) - v(xn)) / ((ixp - ixn) / 2)
  let zdm_re = real(zdm)
  let zdm_im = imag(zdm)
  wrdata xgain.dat y g_re g_im zdm_re zdm_im
  destroy $curplot
  * 2. common-mode impedance per pin
  alter @vxd[acmag] = 0
  alter @vxcm[acmag] = 1
  ac dec 50 10meg 100g
  let y = 0 * real(frequency) + yfs
  let ixp = (v(xsp) - v(xp)) / rsp
  let ixn = (v(xsn) - v(xn)) / rsn
  let zcm = (v(xp) + v(xn)) / (ixp + ixn)
  let zcm_re = real(zcm)
  let zcm_im = imag(zcm)
  wrdata xcm.dat y zcm_re zcm_im
  destroy $curplot
  alter @vxcm[acmag] = 0
  if abs(yfs) = 1
    * 3. diode-node impedance
    alter @iprd[acmag] = 1
    ac dec 50 10meg 300g
    let y = 0 * real(frequency) + yfs
    let zd = v(xdut.xcore.dp) - v(xdut.xcore.dn)
    let zd_re = real(zd)
    let zd_im = imag(zd)
    wrdata dnode.dat y zd_re zd_im
    destroy $curplot
    * 4. collector-node impedance
    alter @iprd[acmag] = 0
    alter @iprc[acmag] = 1
    ac dec 50 10meg 300g
    let y = 0 * real(frequency) + yfs
    let zc = v(xdut.cp) - v(xdut.cn)
    let zc_re = real(zc)
    let zc_im = imag(zc)
    wrdata cnode.dat y zc_re zc_im
    destroy $curplot
  end
end
.endc
.end
