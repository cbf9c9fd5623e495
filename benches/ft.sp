PASQ ft bench: X feedthrough at Y = 0, full-scale 1 GHz X
* Whole circuit in the fixture of fixture.sp. X is a full-scale 1 GHz sine (vxfs peak
* differential); Y is held at 0 and then at +0.8 FS in the same run of the same sample.
* Writes ft_y0.dat and ft_y1.dat (time, vx, vod on a uniform 1 ps grid);
* measure/phasor.py ft takes their 1 GHz components: ft_pct = 100 * 0.8 * Re(V0 / V1).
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
