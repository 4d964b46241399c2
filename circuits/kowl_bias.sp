.subckt kowl_bias IREF VG VGSENSE VCN VCP VBN VBP LIFT EN ENB VDD VSS

* REPLICA
* Two ladder units in series with their drain held at the ladder's output level by MNRC, so that the
* ladder copies IREF without the drain dependence of a plain diode. Every gate of this block is on
* VGSENSE, which the top ties to the bus at the ladder, so the driver loop can be opened there.
Xrep1 rd VGSENSE rm VSS sg13_lv_nmos w=14.4u l=8u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u $ ladder unit
Xrep2 rm VGSENSE LIFT VSS sg13_lv_nmos w=14.4u l=8u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u $ ladder unit
Xrepc IREF VCN rd VSS sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ alike MND, same current density
* While VCN is down (EN low, or VDD still rising) Xrpd carries IREF past the cascode into the replica, so the
* pin and VG stay near their working level instead of charging above VDD. It needs no supply, since its
* n-well is the pin, and it turns itself off once VCN rises about 0.11 V above VG.
Xrpd rd VCN IREF IREF sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 10 uA near 0.1 V drop at VSG = VG

* VG DRIVER
* A current-mirror OTA senses the voltage across Xrx, which carries the replica's current error from the
* pin into the bus, and pushes six times its pair's difference into VG, so it can source or sink 24 uA
* while the steering gates take their charge. The bus is the loop's dominant pole. The loop's
* transconductance falls by 45 % from slow to fast, so Xcvg keeps the lightest bus heavy enough for the
* margin at slow while the heaviest still crosses above 160 kHz at fast. With EN low the tail and every
* mirror are off and Xrx alone holds VG at the pin.
Xrx IREF VG VSS rppd w=0.5u l=110u $ 56 kohm, rppd since rhigh's temperature drift doubled the spread of the loop gain
Xdt dtail VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, four VBN diodes wide
Xdi1 da IREF dtail VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, 1 mV offset sigma
Xdi2 db VG dtail VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS mirrors
* Xdm and Xdop have their drains at the same level on VCP, so their errors cancel at the output.
Xdl1 da da VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdl2 db db VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdm dmc db VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdmc dn VCP dmc VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdop dopc da VDD VDD sg13_lv_pmos w=12u l=4u ng=6 as=2.38p ad=2.04p ps=16.76u pd=14.08u $ six times Xdl1
Xdopc VG VCP dopc VDD sg13_lv_pmos w=12u l=1u ng=6 as=2.38p ad=2.04p ps=16.76u pd=14.08u

* NMOS mirror
* Xdonc's gate sits one Xdn gate-source voltage above Xdonc's own, so Xdon's drain matches Xdn's at every
* corner. On VCN it was 0.17 V higher at fast and put 0.8 uA of systematic current into the bus.
Xdn dn dn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdon donc dn VSS VSS sg13_lv_nmos w=12u l=4u ng=6 as=2.38p ad=2.04p ps=16.76u pd=14.08u $ six times Xdn
Xdonc VG ncas donc VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.38p ad=2.04p ps=16.76u pd=14.08u
Xnb1 ncas VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
Xnb2 ncas ncas nbm VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Xdonc's density
Xnb3 nbm nbm VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Xdn's density

* Power-down
Xdqa da EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqb db EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqn dn ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reservoir
Xcvg VSS VG VSS VSS sg13_lv_nmos w=500u l=10u ng=50 as=85p ad=85p ps=550u pd=550u $ about 58 pF

* LIFT
* 20 uA of ladder and replica plus 1 uA of master give 0.13 V, flat over temperature.
Xrlift LIFT VSS VSS rppd w=1u l=23.6u
Xclift LIFT VSS cap_cmim w=10u l=10u $ holds LIFT through code steps

* MASTER 1 UA
* Two narrow units in series at the ladder's current density, so the bias currents track IREF.
Xma1 mad VGSENSE mam VSS sg13_lv_nmos w=1.44u l=8u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u $ one tenth of a unit
Xma2 mam VGSENSE LIFT VSS sg13_lv_nmos w=1.44u l=8u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
Xmae VBP EN mad VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down switch
Xmap VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ VBP diode, 1 uA
Xmaq VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls VBP up when off

* VBN
Xbnp VBN VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
Xbnd VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBN diode, 1 uA
Xbnq VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls VBN down when off

* VCN
* The sensor is four units wide at a small current with its gate at VG, so its source sits a few Ut above the
* ladder's pinch-off voltage at every corner and temperature. MNR then adds the gate-source voltage of MND.
Xsen VDD VGSENSE VXR VSS sg13_lv_nmos w=57.6u l=8u ng=8 as=13.1p ad=10.94p ps=75.64u pd=60.64u $ 0.5 uA, near weak inversion
Xsnk VXR VBN VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 uA, sensor takes 0.5
Xcnp VCN VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA into MNR
Xmnr VCN VCN VXR VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ MND at 1.2 times its density
Xcnq VCN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns MND off when off
* With VDD at 0 nothing else holds VCN, so the pin followed it down for tens of us. Xunp's source and
* n-well are the pin, which IREF keeps up, so it conducts while its gate (VDD) is low, and Xcnu then
* holds VCN at VSS until VDD rises and Xunn pulls Xcnu's gate down.
Xunp unpowered VDD IREF IREF sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xunn unpowered VDD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcnu VCN unpowered VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCP
* A PMOS diode at about 46 times the cascodes' full-scale density puts VCP some 0.12 V below what the
* cascodes need, which is left across Min and Mout.
Xcpd VCP VCP VDD VDD sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ density about 46 times Moutc
Xcpn VCP VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA
Xcpq VCP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascodes off when off

.ends kowl_bias
