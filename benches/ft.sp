* ----------------------------------------------------------------------------------------------
* ft.sp: X feedthrough at Y = 0, full-scale 1 GHz
* ----------------------------------------------------------------------------------------------
* Y = 0, then +0.8 FS as the reference: one run, one sample
.include fixture.sp
vxd xd 0 dc 0 sin(0 {vxfs} 1g)
vyd yd 0 dc 0

.control
save xd outp outn
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 2p
let vx = v(xd)
let vod = v(outp) - v(outn)
linearize vx vod
wrdata ft_y0.dat vx vod
let vyv = 0.8 * vyfs
alter vyd dc = $&vyv
tran 1p 6n 0 2p
let vx = v(xd)
let vod = v(outp) - v(outn)
linearize vx vod
wrdata ft_y1.dat vx vod
.endc
.end
