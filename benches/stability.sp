KOWL output loop stability, Tian probe at GC
.include ../circuits/kowl_bias.sp
.include ../circuits/kowl_ladder.sp
.include ../circuits/kowl_logic.sp
.include ../circuits/kowl_ota.sp
.include ../circuits/kowl_mirror.sp
.include sg13g2_stdcell.spice
.param code=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* CODE THROUGH KIT BUFFERS
Vc0 c0 0 {vdd*(floor(code/1+0.01)-2*floor(code/2+0.01))}
Vc1 c1 0 {vdd*(floor(code/2+0.01)-2*floor(code/4+0.01))}
Vc2 c2 0 {vdd*(floor(code/4+0.01)-2*floor(code/8+0.01))}
Vc3 c3 0 {vdd*(floor(code/8+0.01)-2*floor(code/16+0.01))}
Vc4 c4 0 {vdd*(floor(code/16+0.01)-2*floor(code/32+0.01))}
Vc5 c5 0 {vdd*(floor(code/32+0.01)-2*floor(code/64+0.01))}
Vcen cen 0 {vdd}
Xbuf0 d0 c0 vddd 0 sg13g2_buf_1
Xbuf1 d1 c1 vddd 0 sg13g2_buf_1
Xbuf2 d2 c2 vddd 0 sg13g2_buf_1
Xbuf3 d3 c3 vddd 0 sg13g2_buf_1
Xbuf4 d4 c4 vddd 0 sg13g2_buf_1
Xbuf5 d5 c5 vddd 0 sg13g2_buf_1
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

* BLOCKS AS IN THE TOP, LOOP OPENED AT GC FOR THE PROBE
Xbias iref vg vg vcn vcp vbn vbp lift en enb vdd 0 kowl_bias
Xlogic d0 d1 d2 d3 d4 d5 en gc s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 enb vbn track trackb vdd 0 kowl_logic
Xladder vg s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 ioutl dumpl lift vdd 0 kowl_ladder
Xota dumpl ioutl gc_drv vbn vbp en enb vdd 0 kowl_ota
Xmirror gc ioutl dumpl iout vcn vcp vbn en enb track trackb vdd 0 kowl_mirror
Xwvg vg 0 cparasitic c=30f
Xwlift lift 0 cparasitic c=30f
Xwioutl ioutl 0 cparasitic c=30f
Xwdumpl dumpl 0 cparasitic c=30f

* TIAN PROBE
Vtian gc gc_drv dc 0 ac 1
Itian 0 gc_drv dc 0 ac 0

* 10 Gohm from every node to ground: a path for a node that a latched, faulted loop leaves
* floating (IOUTL at 0 V with GC low); 100 pA at 1 V, far below the 156 nA LSB.
.options rshunt=1e10

.control
foreach code 0 1 32 63
  alterparam code=$code
  reset
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 50 1 10g
  set tian_plot = $curplot
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 50 1 10g
  wrdata lg_{$code}.dat real({$tian_plot}.v(gc_drv)) imag({$tian_plot}.v(gc_drv))
  + real({$tian_plot}.v(gc)) imag({$tian_plot}.v(gc)) real(i(vtian)) imag(i(vtian))
  + real(v(gc,gc_drv)) imag(v(gc,gc_drv))
end
.endc
.end
