* ----------------------------------------------------------------------------------------------
* fn.sp: main function at 1 GHz, and supply power
* ----------------------------------------------------------------------------------------------
* power_mw: supply power, first run's settled last 3 ns; loads and reference included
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
