KOWL linearity, 64 codes held in turn
.include ../circuits/kowl.sp
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* CODE STAIRCASE
* Each code is read at the end of its 3.2 us hold, lead (50 ns) before the next edge. After each edge
* the update hold keeps Mout's gate for about 1.5 us, and a slow tail leaves each code within 9e-3 LSB
* of its own DC point at the read (make staircase-check; 4.8 us holds came within 5e-5 LSB). A DC
* sweep falls back to gmin stepping at every code step, because Newton from one code cannot cross the
* logic's flip of a steering pair. The bits drive the D pins directly: through kit buffers the
* staircase stopped with a time step too small at a buffer node in most runs. A step limit of 100 or
* 200 ns stopped it the same way at the EN buffer, so the limit stays at 25 ns. With 1 ns edges on the
* bits, the run at 1.08 V, 27 C stopped at a code edge, where the edge detectors of the update hold
* switch, so the edges take 5 ns.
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

Xdut d0 d1 d2 d3 d4 d5 en iref iout vdd 0 kowl

.control
* The staircase's first point repeats this operating point from nothing; every later time step
* must converge from the one before without a fallback.
echo "linearity: operating point at code 0"
op
echo "linearity: code sweep"
tran 100n 204.8u 0 25n
linearize

* END OF EACH HOLD
* Samples fall every 100 ns from 0, so code k ends at sample 32 (k + 1).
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
wrdata lin.dat iout iref
.endc
.end
