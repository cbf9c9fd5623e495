* PASQ sources, as the specification gives them: the supply {vdd}; X from a resistor-loaded
* stage (Thevenin 100 Ohm a side, common mode VCC - 0.95 V) and Y from a supply-referenced
* weight source (1 kOhm a side, common mode VCC - 1.49 V), each driven by its differential
* source vxd (node xd) or vyd (node yd), which the deck that includes this file adds.
vvcc vcc 0 {vdd}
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
