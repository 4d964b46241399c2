Tian probe on a two-pole VCVS loop with a known loop gain
* The loop gain is T = 80 / ((1 + s/(2 pi 10k)) (1 + s/(2 pi 500k))): a gain of
* -100 with a pole at 10 kHz, a 10 kohm output resistance into 40 kohm and
* 39.79 pF at the probe (0.8 of the gain and the second pole at 500 kHz).

* LOOP
E1 amp 0 0 gc 100
R1 amp pole 1k
C1 pole 0 15.9155n
E2 buf 0 pole 0 1
Rout buf gc_drv 10k
Rin gc 0 40k
Cin gc 0 39.79p

* PROBE
Vtian gc gc_drv dc 0 ac 1
Itian 0 gc_drv dc 0 ac 0

.control
set num_threads=1
ac dec 50 1k 100meg
set tian_plot = $curplot
alter vtian acmag=0
alter itian acmag=1
ac dec 50 1k 100meg
wrdata tian_toy.dat real({$tian_plot}.v(gc_drv)) imag({$tian_plot}.v(gc_drv))
+ real({$tian_plot}.v(gc)) imag({$tian_plot}.v(gc)) real(i(vtian)) imag(i(vtian))
+ real(v(gc,gc_drv)) imag(v(gc,gc_drv))
.endc
.end
