KOWL supply current at codes 0 and 63
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}

* CODE 0 THEN 63 THROUGH KIT BUFFERS
Vcode code 0 pwl(0 0 10u 0 10.001u {vdd})
Xbuf0 d0 code vddd 0 sg13g2_buf_1
Xbuf1 d1 code vddd 0 sg13g2_buf_1
Xbuf2 d2 code vddd 0 sg13g2_buf_1
Xbuf3 d3 code vddd 0 sg13g2_buf_1
Xbuf4 d4 code vddd 0 sg13g2_buf_1
Xbuf5 d5 code vddd 0 sg13g2_buf_1
Xbufen en high vddd 0 sg13g2_buf_1

* REFERENCE WITH ITS SOURCE IMPEDANCE
Iref 0 irefs 10u
Rref irefs 0 20meg
Cref irefs 0 1p
Viref irefs iref 0

* DETECTOR INPUT
Viout iout load 0
Xdet load load 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xwire iout 0 cparasitic c=100f

Xdut d0 d1 d2 d3 d4 d5 en iref iout vdd 0 kowl

.control
tran 10n 20u
meas tran idd_code0 avg i(vdd) from=6u to=10u
meas tran idd_code63 avg i(vdd) from=16u to=20u
let idd_ua = -1e6*min(idd_code0, idd_code63)
let idd_code0_ua = -1e6*idd_code0
let idd_code63_ua = -1e6*idd_code63
print idd_ua idd_code0_ua idd_code63_ua
.endc
.end
