KOWL settling, code 63 to 0 and back
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}

* CODE 63, THEN 0 HELD 10 US, THEN 63
Vcode code 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})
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
save i(viout) xdut.vg
tran 5n 30u
let iout = i(viout)
let vg = v(xdut.vg)
wrdata settle.dat iout vg
.endc
.end
