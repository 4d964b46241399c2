.subckt kowl_ota INP INN GC VBN VBP EN ENB VDD VSS

* TAIL
XPT1 TD VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA, a copy of the VBP diode
XPT2 TD VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 uA, a copy of the VBP diode
XPTS CS ENB TD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ enable, under 20 mV drop at 2 uA

* INPUT PAIR
* The pair sits in its own n-well tied to CS. Without body effect VSG is lower, which keeps the tail saturated at VX of 0.45 V, 1.08 V and 125 C.
XM1 F1 INP CS CS sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 1 uA in weak inversion for gm/ID near 20, 10 um2 for matching
XM2 F2 INN CS CS sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 1 uA in weak inversion for gm/ID near 20, 10 um2 for matching

* FOLD SINKS
XN1 F1 VBN VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ 1.5 uA, 1.5 times the VBN diode
XN2 F2 VBN VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ 1.5 uA, 1.5 times the VBN diode

* CASCODES
XN3 PG CASN F1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 0.5 uA, long L because the sinks have low output resistance
XN4 GC CASN F2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 0.5 uA, long L because the sinks have low output resistance
XP5 PG CASP A3 VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 0.5 uA, wide for weak inversion and a low saturation voltage
XP6 GC CASP A4 VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 0.5 uA, wide for weak inversion and a low saturation voltage

* LOAD MIRROR
* The mirror gate is taken from the drain of XP5. VSG of the loads must exceed their own VSD plus the saturation voltage of XP5 at ff and 125 C, which sets their W/L of 1.
XP3 A3 PG VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 0.5 uA, moderate inversion keeps VSG up at the fast corner
XP4 A4 PG VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 0.5 uA, moderate inversion keeps VSG up at the fast corner

* NMOS CASCODE BIAS
XPB1 SP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 0.5 uA, half the VBP diode
XPB2 CASN ENB SP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ enable
XNB3 CASN CASN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ strong inversion, so the fold nodes follow the sink saturation voltage

* PMOS CASCODE BIAS
* XPB4 runs near the triode edge below a copy of XP5. Their ratio holds the load VSD at a few Ut, which tracks the load saturation voltage in temperature.
XNB1 SN VBN VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 0.5 uA, half the VBN diode
XNB2 CASP EN SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ enable
XPB3 CASP CASP RP VDD sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ copy of XP5 at about its current
XPB4 RP CASP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ holds the load VSD near 0.14 V at 27 C

* POWER DOWN
* Minimum L because its threshold is highest there. Their leakage flows into PG and GC with EN high and turns straight into offset, 1 mV for every 20 nA.
XPU1 PG EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ turns the loads off
XPU2 CASP EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ turns the PMOS cascodes off
XND1 CASN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ turns the NMOS cascodes off
XND2 GC ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ holds GC at VSS so MNC is off

* COMPENSATION
XCC GC VSS cap_cmim w=40u l=40u $ 2.4 pF, puts the loop crossover near 1.2 MHz, below the IOUTL pole at code 0, where MNC carries the 0.5 uA keep-alive
.ends kowl_ota
