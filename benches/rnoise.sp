PASQ rnoise bench: does the kit's rppd (an r3_cmc OSDI device) make thermal noise in .noise?
* One rppd of the R_L strip's size (w 2u, l 4.35u, ~597 Ohm, body at ground), fed by a
* noiseless AC current source; .noise of V(n1) against that source. The output noise density
* of a resistor R at absolute temperature T is sqrt(4 k T R); both are taken from this deck:
*   R  the real part of the driving-point impedance V(n1) / 1 A from an AC run, at 10 MHz
*   T  temper + 273.15 from a behavioural source, so the deck's .temp (the corner's) is used.
* The Sparse 1.3 solver, not KLU: the kit notes say KLU breaks .noise, and ngspice writes
* the solver it used into the log ("Using SPARSE 1.3 as Direct Linear Solver").
*
* Printed, as name = number:
*   rppd_r_ohm               R, Re(Z) at 10 MHz                                      [Ohm]
*   rppd_tk                  T, the deck's temperature                                 [K]
*   rppd_noise_nv            output noise density at 10 MHz, from .noise       [nV/sqrt(Hz)]
*   rppd_expect_nv           sqrt(4 k T R) at 10 MHz                           [nV/sqrt(Hz)]
*   rppd_noise_ratio         rppd_noise_nv / rppd_expect_nv, ~1 when the device is noisy [-]
*   rppd_noise_ratio_1g      the same at 1 GHz, against Re(Z) at 1 GHz (the strip's own
*                            capacitance to the body lowers both alike)                  [-]
*   rppd_ratio_min/max       least and largest ratio 1 MHz .. 10 GHz, each against Re(Z)
*                            at its own frequency (flicker noise would show at the low end) [-]
.option sparse
iin 0 n1 dc 0 ac 1
xr n1 0 0 rppd w=2u l=4.35u b=0
btk tk 0 v = temper + 273.15
rtk tk 0 1meg

.control
set num_threads=1
option sparse
op
let rppd_tk = v(tk)
* 1 MHz .. 10 GHz, 20 points a decade: 10 MHz is point 20, 1 GHz point 60
ac dec 20 1meg 10g
let zre = real(v(n1))
noise v(n1) iin dec 20 1meg 10g
setplot noise1
let kb = 1.380649e-23
* the same grid as the AC run, so the two are compared point by point
let expect = sqrt(4 * kb * op1.rppd_tk * ac1.zre)
let ratio = onoise_spectrum / expect
let rppd_r_ohm = ac1.zre[20]
let rppd_tk = op1.rppd_tk
let rppd_noise_nv = onoise_spectrum[20] * 1e9
let rppd_expect_nv = expect[20] * 1e9
let rppd_noise_ratio = ratio[20]
let rppd_noise_ratio_1g = ratio[60]
let rppd_ratio_min = vecmin(ratio)
let rppd_ratio_max = vecmax(ratio)
let f10 = real(frequency[20])
let f1g = real(frequency[60])
echo "grid check: point 20 at $&f10 Hz, point 60 at $&f1g Hz"
print rppd_r_ohm rppd_tk rppd_noise_nv rppd_expect_nv rppd_noise_ratio rppd_noise_ratio_1g
print rppd_ratio_min rppd_ratio_max
.endc
.end
