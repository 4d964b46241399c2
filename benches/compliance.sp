KOWL output compliance at code 63
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES AND CODE 63
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}
Vcode code 0 {vdd}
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

* OUTPUT FORCED FROM 0.3 V TO VDD - 0.3 V
Vsweep sweep 0 0
Vlow low 0 0.3
Bforce forced 0 v=v(low)+v(sweep)*({vdd}-0.6)
Vsense iout forced 0

Xdut d0 d1 d2 d3 d4 d5 en iref iout vdd 0 kowl

.control
save i(vsense) v(forced) xdut.xmirror.xo xdut.xmirror.xi
dc Vsweep 0 1 0.02
let iout = i(vsense)
let lsb = iout[0]/63
let iout_change_lsb = (vecmax(iout) - vecmin(iout))/lsb
let iout_change_lsb8 = 4*iout_change_lsb
let iout_low_ua = iout[0]*1e6
let booster_offset_mv = 1e3*vecmax(abs(v(xdut.xmirror.xo) - v(xdut.xmirror.xi)))
print iout_change_lsb iout_change_lsb8 iout_low_ua booster_offset_mv
wrdata compliance.dat v(forced) iout

* SLOPE AT 0.5 V
alter vsweep dc=0
dc Vlow 0.45 0.55 0.1
let iout_slope_na_per_v = (i(vsense)[0] - i(vsense)[1])*1e9/0.1
print iout_slope_na_per_v

* CODE 0 AT 0.3 V
* Moutc carries only the keep-alive's shortfall and the ladder's leakage here, so this is where a
* booster would clip first.
alter vlow dc=0.3
alter vcode dc=0
op
let iout_code0_na = i(vsense)*1e9
let booster_offset_code0_mv = 1e3*abs(v(xdut.xmirror.xo) - v(xdut.xmirror.xi))
print iout_code0_na booster_offset_code0_mv
.endc
.end
