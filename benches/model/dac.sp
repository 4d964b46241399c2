KOWL model comparison, whole DAC over the 64 codes held in turn
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS

$TOP

* The DAC is the first instance and its ladder comes first inside it, as in the ladder run.
Xdut d0 d1 d2 d3 d4 d5 en iref iout vdd 0 kowl

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* CODE STAIRCASE
* 3.2 us a code, read at the end of each hold, with the bits on the D pins as in the linearity bench.
.param hold=3.2u edge=5n lead=50n
Vd0 d0 0 pulse(0 {vdd} {hold+lead} {edge} {edge} {hold-edge} {2*hold})
Vd1 d1 0 pulse(0 {vdd} {2*hold+lead} {edge} {edge} {2*hold-edge} {4*hold})
Vd2 d2 0 pulse(0 {vdd} {4*hold+lead} {edge} {edge} {4*hold-edge} {8*hold})
Vd3 d3 0 pulse(0 {vdd} {8*hold+lead} {edge} {edge} {8*hold-edge} {16*hold})
Vd4 d4 0 pulse(0 {vdd} {16*hold+lead} {edge} {edge} {16*hold-edge} {32*hold})
Vd5 d5 0 pulse(0 {vdd} {32*hold+lead} {edge} {edge} {32*hold-edge} {64*hold})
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

.control
tran 100n 204.8u 0 25n
linearize
let iout_time = i(viout)
let iref_time = i(viref)
let codes = vector(64)
let iout = codes*0
let iref = codes*0
let k = 0
while k < 64
  let iout[k] = iout_time[32*(k+1)]
  let iref[k] = iref_time[32*(k+1)]
  let k = k + 1
end
setscale codes
wrdata dac.dat iout iref
.endc
.end
