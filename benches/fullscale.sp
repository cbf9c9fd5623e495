* ----------------------------------------------------------------------------------------------
* fullscale.sp: PASQ input full scales, V differential
* ----------------------------------------------------------------------------------------------
* typed here alone; benches read them as vectors vxfs, vyfs (.csparam)
.param vxfs=0.70 vyfs=0.52
.csparam vxfs={vxfs}
.csparam vyfs={vyfs}
