PASQ ac bench: X response at four Y values, the X port's input impedance, the core's node poles
* Whole circuit in the fixture of fixture.sp. Y is held at +1, -1, +0.27 and -0.27 FS, as
* multiples of the fixture's Y full scale vyfs (a constant vector here, by .csparam); at each:
*   1. AC 1 V differential from the X source vxd (the common mode's AC off): the loaded
*      differential output, and the X port's differential impedance at the pins xp, xn;
*   2. AC 1 V from the X common-mode source vxcm (vxd's AC off): the common-mode impedance
*      per pin;
*   and at Y = +-1 only, with both X sources' AC off, a probe current of 0 A DC and 1 A AC,
*   differential,
*   3. into the diode nodes (dp, dn): their driving-point impedance;
*   4. into the quad collectors (cp, cn): the same there.
* The pin currents are the drops across the fixture's source resistors rxp, rxn, whose values
* are read from the devices. Sweeps 10 MHz .. 100 GHz (1, 2) and .. 300 GHz (3, 4), 50 points
* a decade. Each sweep is one block of its file (wrdata, a header of names, a column y holding
* the Y value in FS):
*   xgain.dat  frequency y g_re g_im zdm_re zdm_im   gain vod / vxd; Zdm = Vd / Id in Ohm
*   xcm.dat    frequency y zcm_re zcm_im             per pin: (vp + vn) / (ip + in), Ohm
*   dnode.dat  frequency y zd_re zd_im               V(dp) - V(dn) for 1 A, Ohm
*   cnode.dat  frequency y zc_re zc_im               V(cp) - V(cn) for 1 A, Ohm
* measure/response.py turns them into bw, peak, flat, bw_small, peak_small, zin_dm, zin_cm,
* dnode and cnode.
.include fixture.sp
vxd xd 0 dc 0 ac 1
vyd yd 0 dc 0
* probe currents, AC only (0 A DC: the operating point is unchanged)
iprd xdut.xcore.dp xdut.xcore.dn dc 0 ac 0
iprc xdut.cp xdut.cn dc 0 ac 0

.control
save outp outn xp xn xsp xsn xdut.cp xdut.cn xdut.xcore.dp xdut.xcore.dn
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=15
let rsp = @rxp[resistance]
let rsn = @rxn[resistance]
foreach yv 1 -1 0.27 -0.27
  let yfs = $yv
  let vyv = yfs * vyfs
  alter vyd dc = $&vyv
  alter @iprd[acmag] = 0
  alter @iprc[acmag] = 0
  * 1. X source to the loaded output; differential impedance at the X pins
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
