PASQ fn bench: main function of the whole circuit, and its supply power
* Whole circuit in the fixture of fixture.sp. X is a 1 GHz sine at 0.8 FS (0.8 vxfs peak
* differential); Y is held at +0.8 FS and then at -0.8 FS. Writes fn_yp.dat and fn_yn.dat
* (time, vx, vod on a uniform 1 ps grid); measure/phasor.py fn gives err_pct, the larger
* |in-phase output amplitude - 0.64 Z sign(Y)| in % FS.
* power_mw: the supply's power, averaged over the settled last 3 ns of the first run; it
* includes the 1 kOhm loads and the reference current, which the supply also feeds.
.include fixture.sp
vxd xd 0 dc 0 sin(0 {0.8*vxfs} 1g)
vyd yd 0 dc {0.8*vyfs}

.control
save xd outp outn vcc vvcc#branch
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 2p
let psup = -v(vcc) * i(vvcc)
meas tran pavg avg psup from = 3n to = 6n
let power_mw = pavg * 1000
echo "power_mw = $&power_mw"
let vx = v(xd)
let vod = v(outp) - v(outn)
linearize vx vod
wrdata fn_yp.dat vx vod
let vyv = -0.8 * vyfs
alter vyd dc = $&vyv
tran 1p 6n 0 2p
let vx = v(xd)
let vod = v(outp) - v(outn)
linearize vx vod
wrdata fn_yn.dat vx vod
.endc
.end
