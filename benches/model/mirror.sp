KOWL model fit, bias, OTA and mirror with the ladder's currents drawn by the bench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS

* BLOCKS IN THE ORDER OF THE DAC'S TOP, LADDER FIRST
* Every block of the top is placed in the same order, so a mismatch sample draws the same devices as the
* DAC run. The ladder is parked on its own outputs, held at DUMPL's level, and still carries IREF into LIFT.
Xladder vg s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 parkl parkd lift vdd 0 kowl_ladder
Xbias iref vg vg vcn vcp vbn vbp lift en enb vdd 0 kowl_bias
Xlogic 0 0 0 0 0 0 en gc s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 enb vbn track trackb vdd 0 kowl_logic
Xota dumpl ioutl gc vbn vbp en enb vdd 0 kowl_ota
Xmirror gc ioutl dumpl iout vcn vcp vbn en enb track trackb vdd 0 kowl_mirror
Eparkl parkl 0 dumpl 0 1
Eparkd parkd 0 dumpl 0 1
Xwvg vg 0 cparasitic c=30f
Xwlift lift 0 cparasitic c=30f
Xwioutl ioutl 0 cparasitic c=30f
Xwdumpl dumpl 0 cparasitic c=30f

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* REFERENCE WITH ITS SOURCE IMPEDANCE
Iref 0 irefs 10u
Rref irefs 0 20meg
Cref irefs 0 1p
Viref irefs iref 0

* LADDER CURRENTS
* IOUTL takes a share of the full-scale current and DUMPL the rest of the ladder's total.
Vshare share 0 0
Bioutl ioutl 0 i=$IFULL*v(share)
Bdumpl dumpl 0 i=$ITOTAL-$IFULL*v(share)

* DETECTOR INPUT
Viout iout load 0
Xdet load load 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xwire iout 0 cparasitic c=100f

.control
dc Vshare 0 1 0.25
let iout = i(viout)
let level_ioutl = v(ioutl)
let level_dumpl = v(dumpl)
wrdata mirror.dat iout level_ioutl level_dumpl
.endc
.end
