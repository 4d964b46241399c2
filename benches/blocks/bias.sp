KOWL bias alone, VX - LIFT and the VX code span over temperature
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../circuits/kowl_bias.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Iref 0 irefs 10u
Rref irefs 0 20meg
Viref irefs iref 0

* LADDER STAND-IN
* Two units in series carry the other 10 uA into LIFT, as the ladder does.
Iladder vdd lad 10u
Xlad1 lad vg lm 0 sg13_lv_nmos w=14.4u l=8u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
Xlad2 lm vg lift 0 sg13_lv_nmos w=14.4u l=8u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u

* MND AT BOTH CODE ENDS
* Code 0 dumps 10 uA plus the 5 uA bleed, code 63 dumps 0.16 uA plus the bleed.
Xmnd0 vdd vcn vx0 0 sg13_lv_nmos w=48u l=1u ng=8
Xmnd63 vdd vcn vx63 0 sg13_lv_nmos w=48u l=1u ng=8
Icode0 vx0 0 15u
Icode63 vx63 0 5.16u

Xbias iref vg vg vcn vcp vbn vbp lift en enb vdd 0 kowl_bias

.control
set num_threads=1
dc temp -40 125 5
let vx_lift_code0 = v(vx0) - v(lift)
let vx_lift_code63 = v(vx63) - v(lift)
let span_mv = 1000*(v(vx0) - v(vx63))
let sensor_margin_mv = 1000*(v(vx63) - v(xbias.vxr))
let vg_lift = v(vg) - v(lift)
let idd_ua = -1e6*i(vdd) - 10 - 15 - 5.16
print v(lift) vg_lift vx_lift_code0 vx_lift_code63 span_mv sensor_margin_mv
print v(vcn) v(vcp) v(vbn) v(vbp) idd_ua
.endc
.end
