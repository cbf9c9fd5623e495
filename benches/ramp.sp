* ----------------------------------------------------------------------------------------------
* ramp.sp: supply ramp with the reference arriving late, outside CI
* ----------------------------------------------------------------------------------------------
* design review, "Review of the drawn core", C2: with no reference the tails are off, the load
* drop gone and the quad at bleed current
* X = Y = +1 FS: one side of each pair off
.include fullscale.sp
.include ../circuit/pasq.sp
* 0 to 3.465 V in 10 us, the range's top at every corner
.param vtop=3.465
vvcc vcc 0 dc 0 pwl(0 0 10u {vtop})
* sources follow the supply, never below 0
bxcm xcm 0 v = max(v(vcc) - 0.95, 0)
bycm ycm 0 v = max(v(vcc) - 1.49, 0)
vxd xd 0 dc {vxfs}
vyd yd 0 dc {vyfs}
exp xsp xcm xd 0 0.5
exn xsn xcm xd 0 -0.5
eyp ysp ycm yd 0 0.5
eyn ysn ycm yd 0 -0.5
rxp xsp xp 100
rxn xsn xn 100
ryp ysp yp 1k
ryn ysn yn 1k
* reference off until 15 us, 100 uA by 16 us; its 1 MOhm throughout
iiref vcc iref dc 0 pwl(0 0 15u 0 16u {100u - 1.97/1meg})
riref vcc iref 1meg
xdut xp xn yp yn outp outn iref vcc 0 pasq
rlp outp 0 1k
rln outn 0 1k
clp outp 0 150f
cln outn 0 150f

.control
* the elementwise larger of two vectors is (a + t + |a - t|) / 2
save vcc xdut.cp xdut.cn xdut.xcore.e1 xdut.xcore.e2 xdut.ey1 xdut.ey2 xdut.eo1 xdut.eo2
save xdut.xcore.dp xdut.xcore.dn xdut.xcore.qa xdut.xcore.qb xdut.xout.fc
tran 20n 20u 0 20n uic
let q = v(xdut.cp) - v(xdut.xcore.qa)
let t = v(xdut.cn) - v(xdut.xcore.qa)
let q = (q + t + abs(q - t)) / 2
let t = v(xdut.cp) - v(xdut.xcore.qb)
let q = (q + t + abs(q - t)) / 2
let t = v(xdut.cn) - v(xdut.xcore.qb)
let q = (q + t + abs(q - t)) / 2
let t = v(vcc) - v(xdut.xcore.dp)
let a = (q + t + abs(q - t)) / 2
let t = v(vcc) - v(xdut.xcore.dn)
let a = (a + t + abs(a - t)) / 2
let t = v(xdut.xcore.dp) - v(xdut.xcore.e1)
let a = (a + t + abs(a - t)) / 2
let t = v(xdut.xcore.dn) - v(xdut.xcore.e2)
let a = (a + t + abs(a - t)) / 2
let t = v(xdut.xcore.qa) - v(xdut.ey1)
let a = (a + t + abs(a - t)) / 2
let t = v(xdut.xcore.qb) - v(xdut.ey2)
let a = (a + t + abs(a - t)) / 2
let t = v(xdut.xout.fc) - v(xdut.eo1)
let a = (a + t + abs(a - t)) / 2
let t = v(xdut.xout.fc) - v(xdut.eo2)
let a = (a + t + abs(a - t)) / 2
meas tran vce_max_v max a
meas tran vce_noref_max_v max a from=0 to=15u
meas tran vce_q_max_v max q
meas tran vce_end_v find a at=20u
.endc
.end
