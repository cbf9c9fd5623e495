* ----------------------------------------------------------------------------------------------
* sources.sp: supply and the specification's X and Y sources
* ----------------------------------------------------------------------------------------------
vvcc vcc 0 {vdd}
* X: resistor-loaded stage, 100 Ohm a side, VCC - 0.95 V
* Y: supply-referenced weight source, 1 kOhm a side, VCC - 1.49 V
vxcm xcm 0 dc {vdd-0.95} ac 0
vycm ycm 0 {vdd-1.49}
exp xsp xcm xd 0 0.5
exn xsn xcm xd 0 -0.5
eyp ysp ycm yd 0 0.5
eyn ysn ycm yd 0 -0.5
rxp xsp xp 100
rxn xsn xn 100
ryp ysp yp 1k
ryn ysn yn 1k
