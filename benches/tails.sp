* ----------------------------------------------------------------------------------------------
* tails.sp: pasq_tails compliance, currents, reference pin, output capacitance
* ----------------------------------------------------------------------------------------------
* k*: output current over iref_in, the current entering the pin (18, 24, 2.5 nominal)

.include ../circuit/pasq_tails.sp

xdut iref tx ty1 ty2 to1 to2 vcc 0 pasq_tails

vvcc  vcc 0 {vdd}
* reference as in the fixture, through an ammeter: the block's own supply current apart
vmref vcc vccr 0
iref  vccr iref dc {100u - 1.97/1meg}
rref  vccr iref 1meg

* outputs held at their nominal drain voltages
vtx tx 0 dc 1.2 ac 0
vty1 ty1 0 dc 1.2 ac 0
vty2 ty2 0 dc 1.2
vto1 to1 0 dc 1.9
vto2 to2 0 dc 1.9

.control
set num_threads=1
op
let ity1 = -i(vty1)
let ity2 = -i(vty2)
let itx = -i(vtx)
let ito1 = -i(vto1)
let ito2 = -i(vto2)
let iref_in = i(vmref)
let ivcc_tails = -i(vvcc) - i(vmref)
let viref = v(iref)
let kty1 = ity1/iref_in
let ktx = itx/iref_in
let kto1 = ito1/iref_in
print ity1 ity2 itx ito1 ito2
print kty1 ktx kto1
print ivcc_tails iref_in viref

* Y-tail compliance: sweep each Y drain 0.3..2.5 V, the other held at 1.2 V
dc vty1 0.3 2.5 0.01
let iy = -i(vty1)
meas dc iy1a find iy at=0.55
meas dc iy1b find iy at=1.2
meas dc iy1c find iy at=2.49
let ry1_055 = iy1a/iy1b
let ry1_250 = iy1c/iy1b
print ry1_055 ry1_250
dc vty2 0.3 2.5 0.01
let iy = -i(vty2)
meas dc iy2a find iy at=0.55
meas dc iy2b find iy at=1.2
let ry2_055 = iy2a/iy2b
print ry2_055
* X tail and follower sink at their lowest drain voltages
dc vtx 0.3 2.5 0.01
let ix = -i(vtx)
meas dc ixa find ix at=0.8
meas dc ixb find ix at=1.2
let rx_080 = ixa/ixb
print rx_080
dc vto1 0.3 2.5 0.01
let io = -i(vto1)
meas dc io1a find io at=1.5
meas dc io1b find io at=1.9
let ro1_150 = io1a/io1b
print ro1_150

* output capacitance at 1 GHz, each pin driven alone
alter vty1 ac=1
ac lin 1 1e9 1e9
let cty1 = -imag(i(vty1))/(2*pi*1e9)
print cty1
alter vty1 ac=0
alter vtx ac=1
ac lin 1 1e9 1e9
let ctx = -imag(i(vtx))/(2*pi*1e9)
print ctx
.endc
.end
