* ----------------------------------------------------------------------------------------------
* fixture.sp: the benches' whole circuit, sources and loads
* ----------------------------------------------------------------------------------------------
.include harness.sp
