KOWL enable, EN rising at code 63 and a 1 us supply ramp
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* Two copies of the DAC run side by side in one transient, so each event starts from its own
* long idle state: Xen waits with EN low, Xramp waits with VDD at 0.

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vhigh high 0 {vdd}
Vramp vddr 0 pwl(0 0 20u 0 21u {vdd})

* CODE 63, EN RISING AT 20 US
Ven cen 0 pwl(0 0 20u 0 20.001u {vdd})
Xbufen en cen vddd 0 sg13g2_buf_1
Xbufon on high vddd 0 sg13g2_buf_1
Xbuf0 d0 high vddd 0 sg13g2_buf_1
Xbuf1 d1 high vddd 0 sg13g2_buf_1
Xbuf2 d2 high vddd 0 sg13g2_buf_1
Xbuf3 d3 high vddd 0 sg13g2_buf_1
Xbuf4 d4 high vddd 0 sg13g2_buf_1
Xbuf5 d5 high vddd 0 sg13g2_buf_1

* REFERENCES WITH THEIR SOURCE IMPEDANCE
Irefe 0 irefse 10u
Rrefe irefse 0 20meg
Crefe irefse 0 1p
Virefe irefse irefe 0
Irefr 0 irefsr 10u
Rrefr irefsr 0 20meg
Crefr irefsr 0 1p
Virefr irefsr irefr 0

* DETECTOR INPUTS
Vioute ioute loade 0
Xdete loade loade 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xwiree ioute 0 cparasitic c=100f
Viourr ioutr loadr 0
Xdetr loadr loadr 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xwirer ioutr 0 cparasitic c=100f

Xen d0 d1 d2 d3 d4 d5 en irefe ioute vdd 0 kowl
Xramp d0 d1 d2 d3 d4 d5 on irefr ioutr vddr 0 kowl

.control
save i(vioute) i(viourr) en vddr irefe irefr xen.vg xramp.vg
* Both copies start from 0 V on every node, as at power-on, and reach power-down within 20 us. An
* operating point of the ramp copy, with IREF flowing into an unpowered DAC, fails in half of the slow
* mismatch samples.
tran 5n 40u uic
let iout_enable = i(vioute)
let iout_ramp = i(viourr)
let en = v(en)
let vdd_ramp = v(vddr)
let pin_enable = v(irefe)
let pin_ramp = v(irefr)
wrdata enable.dat iout_enable en pin_enable iout_ramp vdd_ramp pin_ramp
.endc
.end
