KOWL OTA block bench, enable and ladder current steps in closed loop
.param vdd=1.2 vx=0.40
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../circuits/kowl_ota.sp
.option method=gear reltol=1e-4

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vddota vddota 0 {vdd}
Ven en 0 pwl(0 0 1u 0 1.001u {vdd})
Venb enb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* BIAS DIODES
Ibn vdd vbn 1u
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Ibp vbp 0 1u
XDP vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* DUMPL LEVEL
Vinp inp 0 {vx}

* OTA
Xota inp ioutl gc vbn vbp en enb vddota 0 kowl_ota

* MNC AND MIRROR INPUT
Vsense mi mid 0
XMNC mid gc ioutl 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMI1 mi mi vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMI2 mi mi vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* LADDER AND KEEP-ALIVE SINKS
* Code 0 until 6 us, code 63 until 16 us, then code 0 again, with 10 ns edges
Iladder vdd lref pwl(0 0 6u 0 6.01u 9.84375u 16u 9.84375u 16.01u 0)
XLREF lref lref 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XLADDER ioutl lref 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
Ikeep vdd kref 1u
XKREF kref kref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XKEEP ioutl kref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWIRE ioutl 0 cparasitic c=0.5p

.control
set num_threads=1
save v(gc) v(ioutl) i(vsense)
tran 5n 26u 0 5n

* SETTLED VALUES
meas tran i_low avg i(vsense) from=5u to=6u
meas tran i_high avg i(vsense) from=15u to=16u

* SETTLING TO HALF AN LSB OF THE 10 UA REFERENCE
* Every time is preset to a failing value, since a failed meas keeps the old value.
let lsb_half = 10u / 64 / 2
let error_up = abs(i(vsense) - i_high)
let error_down = abs(i(vsense) - i_low)
let t_enable = -1
let t_up = -1
let t_down = -1
meas tran t_enable when error_down = $&lsb_half from=1u to=6u cross=last
meas tran t_up when error_up = $&lsb_half from=6u to=16u cross=last
meas tran t_down when error_down = $&lsb_half from=16u to=26u cross=last
let enable_us = (t_enable - 1u) * 1e6
let up_us = (t_up - 6u) * 1e6
let down_us = (t_down - 16u) * 1e6
if t_enable < 0
  let enable_us = 999
end
if t_up < 0
  let up_us = 999
end
if t_down < 0
  let down_us = 999
end
echo RESULT enable_settle_us $&enable_us step_up_settle_us $&up_us step_down_settle_us $&down_us imnc_low_a $&i_low imnc_high_a $&i_high
.endc
.end
