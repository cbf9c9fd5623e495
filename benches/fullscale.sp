* PASQ input full scales, datasheet constants, in volts differential: the one place where they
* are typed. Every bench takes its input levels from these two parameters (as constant vectors
* vxfs and vyfs in .control, by .csparam).
.param vxfs=0.70 vyfs=0.52
.csparam vxfs={vxfs}
.csparam vyfs={vyfs}
