PASQ ac bench: X small-signal bandwidth at Y = +1 and Y = -1, and the poles of the core's nodes
* Whole circuit in the fixture of fixture.sp; AC from the X source (1 V differential) to the
* loaded differential output, with Y held at +1 and then -1 FS (Vy_FS = 0.52 V).
* bw_ghz: the lower of the two -3 dB frequencies, relative to the gain at 10 MHz;
* peak_db: the larger of the two peaks above the 10 MHz gain (0 where the gain only falls).
* The core's node poles, in the same deck at the same operating points (the lower over
* Y = +-1): a probe current of 0 A DC and 1 A AC, differential, into the diode nodes (dp, dn)
* and then into the quad collectors (cp, cn), with the X source's AC off; each node's pole is
* where its driving-point impedance falls 3 dB below its 10 MHz value.
*   dnode_ghz: the diode node, 1/gm of the diodes against their own, the quad bases' and
*              the X collectors' capacitance (budget ~18 GHz at the slow, hot corner);
*   cnode_ghz: the collector node, R_L against the quad collectors, followers and wiring
*              (budget ~14 GHz at the slow, hot corner).
.include fixture.sp
vxd xd 0 dc 0 ac 1
vyd yd 0 dc 0
* probe currents, AC only (0 A DC: the operating point is unchanged)
iprd xdut.xcore.dp xdut.xcore.dn dc 0 ac 0
iprc xdut.cp xdut.cn dc 0 ac 0

.control
save outp outn xdut.cp xdut.cn xdut.xcore.dp xdut.xcore.dn
let bw = 1e15
let pk = 0
let fd = 1e15
let fc = 1e15
let fod1 = 0
let p1 = 0
let fd1 = 0
let fc1 = 0
foreach yv 1 -1
  let vyv = $yv * 0.52
  alter vyd dc = $&vyv
  * X source to the loaded output
  alter @vxd[acmag] = 1
  alter @iprd[acmag] = 0
  alter @iprc[acmag] = 0
  ac dec 50 10meg 300g
  let god = mag(v(outp) - v(outn)) / mag(v(outp)[0] - v(outn)[0])
  meas ac f_od when god = 0.70711 fall = last
  let fod1 = f_od
  let p1 = vecmax(god)
  * diode-node impedance
  alter @vxd[acmag] = 0
  alter @iprd[acmag] = 1
  ac dec 50 10meg 300g
  let zd = mag(v(xdut.xcore.dp) - v(xdut.xcore.dn))
  let gd = zd / zd[0]
  meas ac f_d when gd = 0.70711 fall = 1
  let fd1 = f_d
  * collector-node impedance
  alter @iprd[acmag] = 0
  alter @iprc[acmag] = 1
  ac dec 50 10meg 300g
  let zc = mag(v(xdut.cp) - v(xdut.cn))
  let gc = zc / zc[0]
  meas ac f_c when gc = 0.70711 fall = 1
  let fc1 = f_c
  echo "At Y $yv: bw $&fod1 Hz, peak x $&p1, diode node $&fd1 Hz, collector node $&fc1 Hz"
  if fod1 < bw
    let bw = fod1
  end
  if p1 > pk
    let pk = p1
  end
  if fd1 < fd
    let fd = fd1
  end
  if fc1 < fc
    let fc = fc1
  end
end
let bw_ghz = bw / 1e9
let peak_db = 20 * log10(pk)
let dnode_ghz = fd / 1e9
let cnode_ghz = fc / 1e9
echo "bw_ghz = $&bw_ghz"
echo "peak_db = $&peak_db"
echo "dnode_ghz = $&dnode_ghz"
echo "cnode_ghz = $&cnode_ghz"
.endc
.end
