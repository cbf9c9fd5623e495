* ----------------------------------------------------------------------------------------------
* harness.sp: top cell between the specification's sources and loads
* ----------------------------------------------------------------------------------------------
.include fullscale.sp
.include ../circuit/pasq.sp
.include sources.sp
* 100 uA at the pin at tt (V(iref) ~1.33 V), 1 MOhm output resistance
iiref vcc iref {100u - 1.97/1meg}
riref vcc iref 1meg
xdut xp xn yp yn outp outn iref vcc 0 pasq
* loads: 1 kOhm || 150 fF a side
rlp outp 0 1k
rln outn 0 1k
clp outp 0 150f
cln outn 0 150f
* Starting guesses, tails' gates first: with the gates at 0 V the self-heating HBTs found no
* operating point for some mismatch samples. Then the stack from vcc down, at tt.
.nodeset v(iref)=1.33 v(xdut.xtails.b)=0.89 v(xdut.xtails.c)=0.37
.nodeset v(xdut.xtails.ny1)=0.37 v(xdut.xtails.ny2)=0.37 v(xdut.xtails.nx)=0.37
.nodeset v(xdut.xtails.no1)=0.37 v(xdut.xtails.no2)=0.37
.nodeset v(xdut.xcore.dp)={vdd-0.8} v(xdut.xcore.dn)={vdd-0.8} v(xdut.cp)={vdd-0.75} v(xdut.cn)={vdd-0.75}
.nodeset v(xdut.xcore.qa)={vdd-1.58} v(xdut.xcore.qb)={vdd-1.58} v(xdut.ex)={vdd-2.06}
.nodeset v(xdut.ey1)={vdd-2.3} v(xdut.ey2)={vdd-2.3} v(xdut.eo1)={vdd-1.57} v(xdut.eo2)={vdd-1.57}
.nodeset v(xdut.xout.fc)={vdd-0.82} v(xdut.xout.vl)={vdd-0.62}
.nodeset v(outp)={vdd-1.59} v(outn)={vdd-1.59}
