PASQ noise bench: output noise and X-referred noise, estimates from .noise
* Whole circuit in the fixture of fixture.sp. Every figure here is an estimate from ngspice's
* small-signal .noise at the operating point: thermal and shot noise of the devices as the
* kit's models give them (flicker too where a model has it), no large-signal (cyclostationary)
* noise. The fixture's own resistors (the X source's 100 Ohm a side, the Y source's 1 kOhm a
* side, the 1 kOhm loads, the reference's 1 MOhm) are noisy like the circuit's.
* Y is held at +1, -1 and 0 FS (vyd dc = Y * vyfs, by alter, as in ac.sp); at each, .noise of
* the differential output v(outp, outn) with the differential X source vxd as the input,
* 10 MHz .. 10 GHz, 40 points a decade: the band, 10 MHz .. 8 GHz, lies inside (a sweep to
* 8 GHz ends at its grid's 7.94 GHz, short of the band). The input-referred density is ngspice's
* inoise, the output density over |gain| from vxd (the X source's open-circuit voltage, ahead
* of the 100 Ohm a side) to v(outp, outn), frequency by frequency. .noise at X = 0 sees no
* noise of the Y path: it reaches the output only times an X signal.
* The Sparse 1.3 solver, not KLU: ngspice 45 refuses .noise under KLU ("Noise simulation is
* not (yet) supported with 'option KLU'"); the log names the solver of every analysis.
* Writes (wrdata, a header of names, one block a Y value, column y holding Y in FS):
*   noise.dat    frequency y onoise inoise     V/sqrt(Hz) at the output, at the X source
*   noise_p1.txt, noise_m1.txt, noise_0.txt    ngspice's integrals over the sweep (noise2 plot:
*                                              onoise_total and each noise source's part, V rms)
* measure/noise.py integrates the spectra over the band and prints the figures, each an
* estimate from .noise (its docstring names them), and groups the noise2 parts by block.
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
