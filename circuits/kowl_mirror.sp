.subckt kowl_mirror GC IOUTL DUMPL IOUT VCN VCP VBN EN ENB VDD VSS

* OUTPUT CASCODES
* MNC and MND are alike and near weak inversion, so DUMPL moves little while MND spans 5 to 15 uA.
Xmnc MI GC IOUTL VSS sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ 0.5 to 10.3 uA, keep-alive included
Xmnd PD VCN DUMPL VSS sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ alike MNC

* BLEED AND KEEP-ALIVE
Xbl1 DUMPL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bleed, 5 x 1 uA
Xbl2 DUMPL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl3 DUMPL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl4 DUMPL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbl5 DUMPL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xka IOUTL VBN VSS VSS sg13_lv_nmos w=2.5u l=20u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ keep-alive, 0.5 uA, long for matching
* The mirror carries the keep-alive, and a copy of it is taken back out at XO, so Moutc delivers only the
* ladder current. Returning it into MI fails hot, where MI rises to within 0.1 V of VDD at code 0.
* Where the copy exceeds the keep-alive, IOUT clips at code 0 and code 1 loses the difference, so the
* keep-alive is kept small and its two devices long.
Xkr KN VBN VSS VSS sg13_lv_nmos w=2.5u l=20u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ alike Xka
Xkc XO VCN KN VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ MND's density, holds KN at VX like IOUTL

* PMOS MIRROR
* Wide so that Mout and Moutc together saturate within 0.3 V at 10 uA, -40 C. Min and Mout have
* four times the area of the cascodes at the same W/L. At 48/1 um their threshold mismatch bent INL (sigma
* 0.09 LSB at code 32 against the ladder's own 0.05), because gm/ID changes over the codes. 192/1 um cured
* that but raised the code-0 output at ff and 125 C from 16 to 82 nA.
Xmin XI MI VDD VDD sg13_lv_pmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ i_f about 4 at 10 uA, four times the cascodes' area
Xminc MI VCP XI VDD sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
Xmout XO MI VDD VDD sg13_lv_pmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ alike Min
Xmoutc IOUT VCP XO VDD sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
Xmpd XD PD VDD VDD sg13_lv_pmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ drawn like Min
Xmpdc PD VCP XD VDD sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
Xmiq MI EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror off when off
* Pulling XO to VSS reverse-biases Moutc, because two off PMOS in series still leak about 1 nA at 27 C.
Xxoq XO ENB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L, so it leaks little into XO while EN is high
Xpdq PD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SUPPLY-STEP BALANCE
* MI follows VDD, and its capacitance to VSS (MNC's drain and the wire, about 80 fF) takes C dVDD/dt out of
* the mirror input, which Mout copies to IOUT. An equal capacitance from XO to VSS returns the same current
* through Moutc, which cut the IOUT swing of a 0.24 V, 10 ns supply step from about 15 to 6 LSB.
Xcxo XO VSS cap_cmim w=7.3u l=7.3u $ 80 fF

* WIRE LOADS
Xwmi MI VSS cparasitic c=40f
Xwiout IOUT VSS cparasitic c=40f

.ends kowl_mirror
