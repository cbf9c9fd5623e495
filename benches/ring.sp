* ----------------------------------------------------------------------------------------------
* ring.sp: X port with 1 nH a side, outside CI
* ----------------------------------------------------------------------------------------------
* design review's R3: were Re(Zin) plus the source's negative where 1 nH resonates with the
* pin capacitance, the port would ring on; it must settle
* ring_*: peak-to-peak 1-2 ns after each edge, ring_*_late: the last 0.5 ns before the next
.include fullscale.sp
.include ../circuit/pasq.sp
vvcc vcc 0 {vdd}
* steps: 0.5 FS differential (35 ps) at 1 ns, vxd; 50 mV common mode at 4 ns, vxcm
vxcm xcm 0 dc {vdd-0.95} pwl(0 {vdd-0.95} 4n {vdd-0.95} 4.035n {vdd-0.90})
vycm ycm 0 {vdd-1.49}
vxd xd 0 dc {-0.25*vxfs} pwl(0 {-0.25*vxfs} 1n {-0.25*vxfs} 1.035n {0.25*vxfs})
vyd yd 0 dc {vyfs}
exp xsp xcm xd 0 0.5
exn xsn xcm xd 0 -0.5
eyp ysp ycm yd 0 0.5
eyn ysn ycm yd 0 -0.5
rxp xsp xlp 100
rxn xsn xln 100
* 1 nH of line inductance a side, between the source and the pin
lxp xlp xp 1n
lxn xln xn 1n
ryp ysp yp 1k
ryn ysn yn 1k
iiref vcc iref {100u - 1.97/1meg}
riref vcc iref 1meg
xdut xp xn yp yn outp outn iref vcc 0 pasq
rlp outp 0 1k
rln outn 0 1k
clp outp 0 150f
cln outn 0 150f
.nodeset v(iref)=1.33 v(xdut.xtails.b)=0.89 v(xdut.xtails.c)=0.37

.control
save xp xn outp outn
tran 0.5p 8n 0 1p
let vpin = v(xp) - v(xn)
let vcm = (v(xp) + v(xn)) / 2
let vod = v(outp) - v(outn)
meas tran pin_e_max max vpin from=2n to=3n
meas tran pin_e_min min vpin from=2n to=3n
meas tran pin_l_max max vpin from=3.5n to=4n
meas tran pin_l_min min vpin from=3.5n to=4n
meas tran od_e_max max vod from=2n to=3n
meas tran od_e_min min vod from=2n to=3n
meas tran od_l_max max vod from=3.5n to=4n
meas tran od_l_min min vod from=3.5n to=4n
meas tran cm_e_max max vcm from=5n to=6n
meas tran cm_e_min min vcm from=5n to=6n
meas tran cm_l_max max vcm from=7.5n to=8n
meas tran cm_l_min min vcm from=7.5n to=8n
meas tran pin_pk max vpin from=1n to=2n
meas tran od_step max vod from=3.5n to=4n
let ring_pin = pin_e_max - pin_e_min
let ring_pin_late = pin_l_max - pin_l_min
let ring_od = od_e_max - od_e_min
let ring_od_late = od_l_max - od_l_min
let ring_cm = cm_e_max - cm_e_min
let ring_cm_late = cm_l_max - cm_l_min
echo "ring_pin = $&ring_pin"
echo "ring_pin_late = $&ring_pin_late"
echo "ring_od = $&ring_od"
echo "ring_od_late = $&ring_od_late"
echo "ring_cm = $&ring_cm"
echo "ring_cm_late = $&ring_cm_late"
.endc
.end
