KOWL full-scale change over the supply range
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* CODE 63, BUFFERS ON THE SWEPT SUPPLY
Vdd vdd 0 {vdd}
Xbuf0 d0 vdd vdd 0 sg13g2_buf_1
Xbuf1 d1 vdd vdd 0 sg13g2_buf_1
Xbuf2 d2 vdd vdd 0 sg13g2_buf_1
Xbuf3 d3 vdd vdd 0 sg13g2_buf_1
Xbuf4 d4 vdd vdd 0 sg13g2_buf_1
Xbuf5 d5 vdd vdd 0 sg13g2_buf_1
Xbufen en vdd vdd 0 sg13g2_buf_1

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
dc Vdd 1.08 1.32 0.02
let iout = i(viout)
let lsb = iout[6]/63
let fs_shift_lsb = (vecmax(iout) - vecmin(iout))/lsb
let fs_low_ua = iout[0]*1e6
let fs_high_ua = iout[12]*1e6
print fs_shift_lsb fs_low_ua fs_high_ua
.endc
.end
