KOWL model fit, whole DAC stepped from code 0 to 63
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS

$TOP

Xdut d0 d1 d2 d3 d4 d5 en iref iout vdd 0 kowl

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}

* CODE 0, THEN 63 FROM 0.2 US
* The update hold keeps IOUT at code 0 for about 1.5 us after the edge, so the run lasts 6 us.
Vcode code 0 pwl(0 0 200n 0 201n {vdd})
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

.control
save i(viout)
tran 2n 6u 0 5n
let iout = i(viout)
wrdata step.dat iout
.endc
.end
