KOWL ladder alone, 64 codes at DC, outputs held at one potential
.include ../circuits/kowl_ladder.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* OUTPUTS
* Both held at 0.45 V, where the OTA holds them in the DAC at typical.
Vx vx 0 0.45
Vioutl vx ioutl 0
Vdumpl vx dumpl 0

* REFERENCE WITH ITS SOURCE IMPEDANCE
Iref 0 irefs 10u
Rref irefs 0 20meg
Cref irefs 0 1p
Viref irefs iref 0

* REPLICA, AS IN THE BIAS BLOCK
Xrvg iref vg 0 rppd w=1u l=2u
Xrepc iref vcn rd 0 sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
Xrep1 rd vg rm 0 sg13_lv_nmos w=14.4u l=8u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
Xrep2 rm vg lift 0 sg13_lv_nmos w=14.4u l=8u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
Xrlift lift 0 0 rppd w=1u l=23.6u

* CASCODE GATE
* A copy of the cascode at the same current with its source at the outputs' level, so the replica's
* drain sits there too at every corner.
Icn vdd vcn 10u
Xcnd vcn vcn vx 0 sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* CODE THROUGH KIT CELLS
Vcode code 0 0
Bd0 c0 0 v={vdd}*(floor(v(code)/1+0.01)-2*floor(v(code)/2+0.01))
Bd1 c1 0 v={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
Bd2 c2 0 v={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
Bd3 c3 0 v={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
Bd4 c4 0 v={vdd}*(floor(v(code)/16+0.01)-2*floor(v(code)/32+0.01))
Bd5 c5 0 v={vdd}*(floor(v(code)/32+0.01)-2*floor(v(code)/64+0.01))
Xs0 s0 c0 vddd 0 sg13g2_buf_1
Xs1 s1 c1 vddd 0 sg13g2_buf_1
Xs2 s2 c2 vddd 0 sg13g2_buf_1
Xs3 s3 c3 vddd 0 sg13g2_buf_1
Xs4 s4 c4 vddd 0 sg13g2_buf_1
Xs5 s5 c5 vddd 0 sg13g2_buf_1
Xsb0 sb0 c0 vddd 0 sg13g2_inv_1
Xsb1 sb1 c1 vddd 0 sg13g2_inv_1
Xsb2 sb2 c2 vddd 0 sg13g2_inv_1
Xsb3 sb3 c3 vddd 0 sg13g2_inv_1
Xsb4 sb4 c4 vddd 0 sg13g2_inv_1
Xsb5 sb5 c5 vddd 0 sg13g2_inv_1

Xdut vg s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 ioutl dumpl lift vdd 0 kowl_ladder

.control
dc Vcode 0 63 1
let iout = i(vioutl)
let iref = i(viref)
wrdata lin.dat iout iref
.endc
.end
