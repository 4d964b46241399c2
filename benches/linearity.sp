KOWL linearity, 64 codes at DC
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* CODE THROUGH KIT BUFFERS
Vcode code 0 0
Bd0 c0 0 v={vdd}*(floor(v(code)/1+0.01)-2*floor(v(code)/2+0.01))
Bd1 c1 0 v={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
Bd2 c2 0 v={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
Bd3 c3 0 v={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
Bd4 c4 0 v={vdd}*(floor(v(code)/16+0.01)-2*floor(v(code)/32+0.01))
Bd5 c5 0 v={vdd}*(floor(v(code)/32+0.01)-2*floor(v(code)/64+0.01))
Ven cen 0 {vdd}
Xbuf0 d0 c0 vddd 0 sg13g2_buf_1
Xbuf1 d1 c1 vddd 0 sg13g2_buf_1
Xbuf2 d2 c2 vddd 0 sg13g2_buf_1
Xbuf3 d3 c3 vddd 0 sg13g2_buf_1
Xbuf4 d4 c4 vddd 0 sg13g2_buf_1
Xbuf5 d5 c5 vddd 0 sg13g2_buf_1
Xbufen en cen vddd 0 sg13g2_buf_1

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
* The sweep's first point repeats this operating point from nothing; every later point must
* converge from the point before without a fallback.
echo "linearity: operating point at code 0"
op
echo "linearity: code sweep"
dc Vcode 0 63 1
let iout = i(viout)
let iref = i(viref)
wrdata lin.dat iout iref
.endc
.end
