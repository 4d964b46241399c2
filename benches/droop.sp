KOWL supply droop, VDD stepped between 1.32 and 1.08 V at codes 63 and 32
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
* VDD steps between the supply limits at every corner in 10 ns: down at 5 and 25 us, up at 10 and 30 us.
* The buffers keep their own supply at the corner's value, so only the DAC sees the step.
Vdd vdd 0 pwl(0 1.32 5u 1.32 5.01u 1.08 10u 1.08 10.01u 1.32 25u 1.32 25.01u 1.08 30u 1.08 30.01u 1.32)
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}

* CODE 63, THEN 32 FROM 15 US
Vlow low 0 pwl(0 {vdd} 15u {vdd} 15.001u 0)
Xbuf0 d0 low vddd 0 sg13g2_buf_1
Xbuf1 d1 low vddd 0 sg13g2_buf_1
Xbuf2 d2 low vddd 0 sg13g2_buf_1
Xbuf3 d3 low vddd 0 sg13g2_buf_1
Xbuf4 d4 low vddd 0 sg13g2_buf_1
Xbuf5 d5 high vddd 0 sg13g2_buf_1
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
save i(viout)
tran 2n 35u
let iout = i(viout)
wrdata droop.dat iout
.endc
.end
