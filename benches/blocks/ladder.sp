KOWL ladder alone, no mismatch, outputs held at one potential
.param vdd=1.2 vlift=0.13 vx=0.42 wunit=16u lunit=8u ngunit=2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../circuits/kowl_ladder.sp

* REPLICA AND LEVELS
Iref 0 vg 10u
Xrep1 vg vg r1 0 sg13_lv_nmos w={wunit} l={lunit} ng={ngunit}
Xrep2 r1 vg lift 0 sg13_lv_nmos w={wunit} l={lunit} ng={ngunit}
Vlift lift 0 {vlift}
Vdd vdd 0 {vdd}
Vioutl vx ioutl 0
Vdumpl vx dumpl 0
Vx vx 0 {vx}

* CODE
Vcode code 0 0
Bs0 s0 0 v={vdd}*(floor(v(code)/1+0.01)-2*floor(v(code)/2+0.01))
Bs1 s1 0 v={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
Bs2 s2 0 v={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
Bs3 s3 0 v={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
Bs4 s4 0 v={vdd}*(floor(v(code)/16+0.01)-2*floor(v(code)/32+0.01))
Bs5 s5 0 v={vdd}*(floor(v(code)/32+0.01)-2*floor(v(code)/64+0.01))
Bsb0 sb0 0 v={vdd}-v(s0)
Bsb1 sb1 0 v={vdd}-v(s1)
Bsb2 sb2 0 v={vdd}-v(s2)
Bsb3 sb3 0 v={vdd}-v(s3)
Bsb4 sb4 0 v={vdd}-v(s4)
Bsb5 sb5 0 v={vdd}-v(s5)

Xladder vg s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 ioutl dumpl lift vdd 0 kowl_ladder

.control
set num_threads=1
dc Vcode 0 63 1
let iout = i(vioutl)
let idump = i(vdumpl)
wrdata ladder.dat iout idump
.endc
.end
