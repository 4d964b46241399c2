KOWL linearity, each code's own operating point
.include ../../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* CODE
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
Vd0 d0 0 {bit0*vdd}
Vd1 d1 0 {bit1*vdd}
Vd2 d2 0 {bit2*vdd}
Vd3 d3 0 {bit3*vdd}
Vd4 d4 0 {bit4*vdd}
Vd5 d5 0 {bit5*vdd}
Ven cen 0 {vdd}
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

* Save only the two currents: with every node saved, ngspice 45 aborted on a corrupted heap after 4 to
* 14 operating points of this circuit.
.save i(viout) i(viref)

.control
* The vectors live in the constant plot, so every operating point's plot can write into them.
let codes = vector(64)
let iout = codes*0
let iref = codes*0

* OPERATING POINT OF EACH CODE
* Each code is set with alterparam and the circuit is rebuilt with reset, so every op starts from
* nothing. A sweep that starts each point from the one before falls back at every code step.
let code = 0
while code < 64
  let level0 = code % 2
  let level1 = floor(code/2) % 2
  let level2 = floor(code/4) % 2
  let level3 = floor(code/8) % 2
  let level4 = floor(code/16) % 2
  let level5 = floor(code/32) % 2
  alterparam bit0 = $&level0
  alterparam bit1 = $&level1
  alterparam bit2 = $&level2
  alterparam bit3 = $&level3
  alterparam bit4 = $&level4
  alterparam bit5 = $&level5
  reset
  echo "linearity_dc: code $&code"
  op
  let iout[code] = i(viout)
  let iref[code] = i(viref)
  let code = code + 1
end

setplot const
setscale codes
wrdata lin.dat iout iref
.endc
.end
