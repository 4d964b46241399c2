KOWL OTA block bench, output loop opened at GC by a Tian probe
.param vdd=1.2 vx=0.40
.csparam vsupply={vdd}
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../circuits/kowl_ota.sp

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vddota vddota 0 {vdd} $ OTA alone, so its current reads directly
Ven en 0 {vdd}
Venb enb 0 0

* BIAS DIODES
Ibn vdd vbn 1u
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Ibp vbp 0 1u
XDP vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* DUMPL LEVEL
Vinp inp 0 {vx}

* OTA
Xota inp ioutl gc vbn vbp en enb vddota 0 kowl_ota

* TIAN PROBE
Vprobe gate gc dc 0 ac 0
Iprobe 0 gc dc 0 ac 0

* MNC AND MIRROR INPUT
XMNC mi gate ioutl 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMI1 mi mi vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMI2 mi mi vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* LADDER AND KEEP-ALIVE SINKS
Iladder vdd lref 0
XLREF lref lref 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XLADDER ioutl lref 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
Ikeep vdd kref 1u
XKREF kref kref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XKEEP ioutl kref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWIRE ioutl 0 cparasitic c=0.5p

.control
set num_threads=1
let codes = vector(4)
let codes[1] = 1
let codes[2] = 32
let codes[3] = 63
let index = 0
while index < 4
  let code = codes[index]
  alter iladder dc = code * 10u / 64

  * OPERATING POINT
  op
  let imnc_ua = @n.xmnc.nsg13_lv_nmos[ids] * 1e6
  let vgc = v(gc)
  let offset_mv = (v(ioutl) - v(inp)) * 1000
  let iota_ua = -i(vddota) * 1e6
  set opplot = $curplot

  * VOLTAGE INJECTION
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 0.01 1g
  let va = v(gc)
  let vb = v(gate)
  let vn = v(ioutl)
  set vplot = $curplot

  * CURRENT INJECTION
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.01 1g
  let ip = i(vprobe)

  * LOOP GAIN
  let tv = -{$vplot}.va / {$vplot}.vb
  let ti = -(1 + ip) / ip
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let ota_db = db({$vplot}.va / {$vplot}.vn)

  * FIGURES
  * Both measures are preset, since a failed meas keeps the old value. A loop gain that is not positive at DC, or never crosses unity, gives pm_deg -999.
  let ugf = -1
  let phase_ugf = -999
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase_ugf find loop_deg when loop_db = 0 fall = 1
  let pm = 180 + phase_ugf
  if real(loop[0]) < 1
    let pm = -999
  end
  if ugf < 0
    let pm = -999
  end
  let dc_loop_db = loop_db[0]
  let dc_ota_db = ota_db[0]
  let imnc_ua = {$opplot}.imnc_ua
  let vgc = {$opplot}.vgc
  let offset_mv = {$opplot}.offset_mv
  let iota_ua = {$opplot}.iota_ua
  echo RESULT code $&code imnc_ua $&imnc_ua vgc $&vgc offset_mv $&offset_mv iota_ua $&iota_ua ota_db $&dc_ota_db loop_db $&dc_loop_db ugf_hz $&ugf pm_deg $&pm
  let index = index + 1
end

* POWER DOWN
alter ven dc = 0
alter venb dc = $&vsupply
op
let ioff_na = -i(vddota) * 1e9
let vgc_off = v(gc)
echo RESULT enable low iota_na $&ioff_na vgc $&vgc_off
.endc
.end
