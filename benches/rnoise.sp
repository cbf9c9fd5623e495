* ----------------------------------------------------------------------------------------------
* rnoise.sp: does the kit's rppd make thermal noise in .noise?
* ----------------------------------------------------------------------------------------------
* one R_L strip against sqrt(4 k T R): ratio ~1 when the device is noisy
* R = Re(Z) of an AC run, T = temper + 273.15, both from this deck
* Sparse 1.3, not KLU: the kit notes say KLU breaks .noise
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
