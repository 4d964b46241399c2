KOWL model fit, ladder with its bias, outputs held at one potential
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS

* The ladder is the first instance, as in the whole-DAC deck, so a mismatch sample draws the same
* units in both decks.
Xladder vg s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 ioutl dumpl lift vdd 0 kowl_ladder
Xbias iref vg vg vcn vcp vbn vbp lift en enb vdd 0 kowl_bias
Xwvg vg 0 cparasitic c=30f
Xwlift lift 0 cparasitic c=30f

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0

* REFERENCE WITH ITS SOURCE IMPEDANCE
Iref 0 irefs 10u
Rref irefs 0 20meg
Cref irefs 0 1p
Viref irefs iref 0

* OUTPUT LEVEL
* DUMPL hangs from a copy of MND with the five bleed units, so it carries MND's current and sits
* where the OTA holds both outputs in the DAC at every code. IOUTL follows it through an ideal buffer,
* whose branch current is the IOUTL current.
Xmnd vdd vcn dx 0 sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
Xbl1 dx vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl2 dx vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl3 dx vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl4 dx vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl5 dx vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vdumpl dx dumpl 0
Eioutl ioutl 0 dx 0 1

* CODES 0, EACH BIT ALONE, 63
Vstep step 0 0
Bcode code 0 v=pwl(v(step), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32, 7,63)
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

.control
dc Vstep 0 7 1
let ioutl = -i(eioutl)
let dumpl = i(vdumpl)
let pin = i(viref)
let vpin = v(iref)
let level = v(dx)
wrdata ladder.dat ioutl dumpl pin vpin level
.endc
.end
