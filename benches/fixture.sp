* PASQ bench fixture, included by every bench: the whole circuit between the specification's
* sources and loads, fed from {vdd}. Each bench adds its own X and Y drive, the differential
* sources vxd (node xd) and vyd (node yd), in volts.
*   X: a resistor-loaded stage, Thevenin 100 Ohm a side, common mode VCC - 0.95 V.
*   Y: a supply-referenced weight source, 1 kOhm a side, common mode VCC - 1.49 V.
*   iref: 100 uA at the pin at tt (V(iref) ~1.33 V) through a 1 MOhm output resistance.
*   Outputs: 1 kOhm || 150 fF to ground each.
* Input full scales: the parameters vxfs and vyfs of fullscale.sp (Vx_FS, Vy_FS).
.include fullscale.sp
.include ../circuit/pasq.sp
* The blocks' own files: a configuration that lists a block supplies it and drops these copies;
* one that lists only pasq_core (the drawn core's, whose layout it extracts) uses them.
.include ../circuit/pasq_tails.sp
.include ../circuit/pasq_out.sp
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
iiref vcc iref {100u - 1.97/1meg}
riref vcc iref 1meg
xdut xp xn yp yn outp outn iref vcc 0 pasq
rlp outp 0 1k
rln outn 0 1k
clp outp 0 150f
cln outn 0 150f
* Starting guesses for the operating point (they constrain nothing): the tails' gates first,
* so that every HBT carries current from the first iteration (with the gates at 0 V every HBT
* starts at zero current, and the self-heating HBTs then found no operating point for some
* mismatch samples), then the stack from vcc down, at tt.
.nodeset v(iref)=1.33 v(xdut.xtails.b)=0.89 v(xdut.xtails.c)=0.37
.nodeset v(xdut.xtails.ny1)=0.37 v(xdut.xtails.ny2)=0.37 v(xdut.xtails.nx)=0.37
.nodeset v(xdut.xtails.no1)=0.37 v(xdut.xtails.no2)=0.37
.nodeset v(xdut.xcore.dp)={vdd-0.8} v(xdut.xcore.dn)={vdd-0.8} v(xdut.cp)={vdd-0.75} v(xdut.cn)={vdd-0.75}
.nodeset v(xdut.xcore.qa)={vdd-1.58} v(xdut.xcore.qb)={vdd-1.58} v(xdut.ex)={vdd-2.06}
.nodeset v(xdut.ey1)={vdd-2.3} v(xdut.ey2)={vdd-2.3} v(xdut.eo1)={vdd-1.57} v(xdut.eo2)={vdd-1.57}
.nodeset v(xdut.xout.fc)={vdd-0.82} v(xdut.xout.vl)={vdd-0.62}
.nodeset v(outp)={vdd-1.59} v(outn)={vdd-1.59}
