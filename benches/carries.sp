KOWL code steps over the major carries, 63 to 32, 32 to 31, 31 to 32, 32 to 63, 63 to 0 and 0 to 63
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}

* CODES 63, 32, 31, 32, 63, 0, 63, EDGES AT 6, 16, 26, 36, 46 AND 56 US
* The first code-63 hold gives the full scale for the LSB of this run.
Vlow low 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 16u 0 16.001u {vdd} 26u {vdd} 26.001u 0 36u 0 36.001u {vdd}
+ 46u {vdd} 46.001u 0 56u 0 56.001u {vdd})
Vmsb msb 0 pwl(0 {vdd} 16u {vdd} 16.001u 0 26u 0 26.001u {vdd} 46u {vdd} 46.001u 0 56u 0 56.001u {vdd})
Xbuf0 d0 low vddd 0 sg13g2_buf_1
Xbuf1 d1 low vddd 0 sg13g2_buf_1
Xbuf2 d2 low vddd 0 sg13g2_buf_1
Xbuf3 d3 low vddd 0 sg13g2_buf_1
Xbuf4 d4 low vddd 0 sg13g2_buf_1
Xbuf5 d5 msb vddd 0 sg13g2_buf_1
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
tran 2n 66u
let iout = i(viout)
let vg = v(xdut.vg)
wrdata carries.dat iout vg
.endc
.end
