KOWL output compliance at code 63
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES AND CODE 63
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}
Xbuf0 d0 high vddd 0 sg13g2_buf_1
Xbuf1 d1 high vddd 0 sg13g2_buf_1
Xbuf2 d2 high vddd 0 sg13g2_buf_1
Xbuf3 d3 high vddd 0 sg13g2_buf_1
Xbuf4 d4 high vddd 0 sg13g2_buf_1
Xbuf5 d5 high vddd 0 sg13g2_buf_1
Xbufen en high vddd 0 sg13g2_buf_1

* REFERENCE WITH ITS SOURCE IMPEDANCE
Iref 0 irefs 10u
Rref irefs 0 20meg
Cref irefs 0 1p
Viref irefs iref 0

* OUTPUT FORCED FROM 0.3 V TO VDD - 0.3 V
Vsweep sweep 0 0
Bforce forced 0 v=0.3+v(sweep)*({vdd}-0.6)
Vsense iout forced 0

Xdut d0 d1 d2 d3 d4 d5 en iref iout vdd 0 kowl

.control
dc Vsweep 0 1 0.02
let iout = i(vsense)
let lsb = iout[0]/63
let iout_change_lsb = (vecmax(iout) - vecmin(iout))/lsb
let iout_low_ua = iout[0]*1e6
print iout_change_lsb iout_low_ua
wrdata compliance.dat v(forced) iout
.endc
.end
