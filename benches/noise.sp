* ----------------------------------------------------------------------------------------------
* noise.sp: output and X-referred noise, estimates from .noise
* ----------------------------------------------------------------------------------------------
* small-signal .noise, the fixture's resistors noisy too: no cyclostationary noise
* at X = 0 .noise sees no noise of the Y path
* Sparse 1.3, not KLU: ngspice 45 refuses .noise under KLU
* sweep to 10 GHz: one to 8 GHz ends at its grid's 7.94 GHz, short of the band
.include fixture.sp
.option sparse
vxd xd 0 dc 0 ac 1
vyd yd 0 dc 0

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=15
foreach yv 1 -1 0
  let yfs = $yv
  let vyv = yfs * vyfs
  alter vyd dc = $&vyv
  * the last argument asks for each noise source's part (noise2 plot)
  noise v(outp, outn) vxd dec 40 10meg 10g 1
  * the run leaves two plots: the spectra, then (current) the integrals
  setplot previous
  let y = 0 * real(frequency) + yfs
  let onoise = onoise_spectrum
  let inoise = inoise_spectrum
  wrdata noise.dat y onoise inoise
  setplot next
  if yfs > 0
    print all > noise_p1.txt
  end
  if yfs < 0
    print all > noise_m1.txt
  end
  if yfs = 0
    print all > noise_0.txt
  end
end
.endc
.end
