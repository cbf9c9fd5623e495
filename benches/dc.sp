* ----------------------------------------------------------------------------------------------
* dc.sp: transfer curves, Vce and load drop of the whole cell
* ----------------------------------------------------------------------------------------------
.include fixture.sp

* ---- walks: one dc sweep of vst a kind ----
* Each point is solved from its neighbour; only a sweep's first point starts cold, and a cold
* start steps gmin for seconds at -40 and 85 C. A curve: out from 0 to +1.25 FS in n steps,
* back to 0 in m, out to -1.25 FS, back to 0, then w steps to the next held value; every q-th
* outward step recorded. Constants only inside the expressions: chained sources stepped gmin.
vst st 0 dc 0
vkd kd 0 dc 0
.func ustep(s, p) {s - p * floor(s / p + 1e-6)}
.func out(u, n, m) {1.25 * (u <= n ? u / n : u <= n + m ? (n + m - u) / m : u <= 2 * n + m ? (n + m - u) / n : u <= 2 * n + 2 * m ? (u - 2 * n - 2 * m) / m : 0)}
.func rec(u, n, m, q) {(u <= n || (u > n + m && u <= 2 * n + m)) && abs(u - q * floor(u / q + 1e-6)) < 0.5 ? 1 : 0}
.func walk(u, n, m, w) {u > 2 * n + 2 * m ? (u - 2 * n - 2 * m) / w : 0}
.func corners(c) {c < 0.5 ? -1.25 : c < 1.5 ? -1 : c < 2.5 ? 1 : 1.25}
* kinds 0, 1: 7 curves of 112 steps, 0.025 FS out, held (c - 3) 0.8 / 3
bw1 w1 0 v = out(ustep(v(st), 112), 50, 5)
bh1 h1 0 v = (floor(v(st) / 112 + 1e-6) + walk(ustep(v(st), 112), 50, 5, 2) - 3) * 0.8 / 3
br1 r1 0 v = rec(ustep(v(st), 112), 50, 5, 1)
* kind 2: 4 curves of 28 steps, 0.25 FS, held at -1.25, -1, 1, 1.25
bw2 w2 0 v = out(ustep(v(st), 28), 5, 5)
bh2 h2 0 v = corners(floor(v(st) / 28 + 1e-6)) + walk(ustep(v(st), 28), 5, 5, 8)
+ * (corners(floor(v(st) / 28 + 1e-6) + 1) - corners(floor(v(st) / 28 + 1e-6)))
br2 r2 0 v = rec(ustep(v(st), 28), 5, 5, 1)
* kinds 3, 4: 3 curves of 25 steps, 0.25 FS, recorded at 0 and +-1.25, held at -1.25, 0, 1.25
bw3 w3 0 v = out(ustep(v(st), 25), 5, 5)
bh3 h3 0 v = (floor(v(st) / 25 + 1e-6) + walk(ustep(v(st), 25), 5, 5, 5) - 1) * 1.25
br3 r3 0 v = rec(ustep(v(st), 25), 5, 5, 5)
* ---- drives: X swept but in kind 1 ----
bxd xd 0 v = {vxfs} * (v(kd) < 0.5 ? v(w1) : v(kd) < 1.5 ? v(h1) : v(kd) < 2.5 ? v(w2) : v(w3))
byd yd 0 v = {vyfs} * (v(kd) < 0.5 ? v(h1) : v(kd) < 1.5 ? v(w1) : v(kd) < 2.5 ? v(h2) : v(h3))
brc rc 0 v = v(kd) < 1.5 ? v(r1) : v(kd) < 2.5 ? v(r2) : v(r3)

.control
* nets only: the extraction renumbers devices
save outp outn vcc xd yd rc xdut.cp xdut.cn xdut.xcore.e1 xdut.xcore.e2 xdut.ex xdut.ey1 xdut.ey2
save xdut.eo1 xdut.eo2 xdut.xcore.dp xdut.xcore.dn xdut.xcore.qa xdut.xcore.qb xdut.xout.fc
set wr_singlescale
set wr_vecnames
set appendwrite
* ---- the walks: kind, last step, reference source (A) ----
* kind 3: the reference at 0, 5, 14, 50 uA behind its 1 MOhm; kind 4: the pin open
compose kinds values 0 1 2 3 3 3 3 4
compose last values 777 777 99 65 65 65 65 65
compose refs values 100e-6 100e-6 100e-6 0 5e-6 14e-6 50e-6 0
let j = 0
while j < 8
  let kk = kinds[j]
  let kb = kk
  let irv = refs[j]
  if kk > 2
    alter iiref dc = $&irv
  end
  if kk = 4
    let kb = 3
    alter riref = 1e12
  end
  alter vkd dc = $&kb
  let top = last[j]
  dc vst 0 $&top 1
  * kind -1: walked, not recorded; rc rounded, its node carries ~1e-12 V of residue
  let kind = floor(v(rc) + 0.5) * (kk + 1) - 1
  let iref = 0 * v(outp) + irv
  let xin = v(xd) / vxfs
  let yin = v(yd) / vyfs
  let vod = v(outp) - v(outn)
  * the X pair's currents as the drops on R_X's halves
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
  let j = j + 1
end
.endc
.end
