KOWL output noise and filter time constant at code 63
.include ../circuits/kowl.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vcode code 0 {vdd}

* REFERENCE WITH ITS SOURCE IMPEDANCE
* The AC current on IREF reaches MI and MG through the whole DAC, so their ratio is the filter alone.
Iref 0 irefs dc 10u ac 1n
Rref irefs 0 20meg
Cref irefs 0 1p
Viref irefs iref 0

* DETECTOR INPUT
* Hout turns the output current into a voltage, 1 V per A, for the noise analysis.
Viout iout load 0
Xdet load load 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xwire iout 0 cparasitic c=100f
Hout nout 0 Viout 1

Xdut code code code code code code code iref iout vdd 0 kowl

.control
* KLU returns wrong noise densities here.
option sparse
op
let lsb = i(viout)/63

* FILTER
ac dec 50 1k 100meg
let filter = mag(v(xdut.xmirror.mg)/v(xdut.xmirror.mi))
meas ac filter_corner when filter=0.70711 fall=1
let filter_tau_us = 1e6/(2*pi*filter_corner)
print filter_tau_us

* OUTPUT NOISE, 1 KHZ TO 10 MHZ
noise v(nout) Iref dec 20 1k 10meg
setplot noise2
let noise_lsb_rms = onoise_total/op1.lsb
let noise_na_rms = 1e9*onoise_total
print noise_lsb_rms noise_na_rms
.endc
.end
