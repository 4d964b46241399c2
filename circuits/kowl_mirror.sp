.subckt kowl_mirror GC IOUTL DUMPL IOUT VCN VCP VBN EN ENB TRACK TRACKB VDD VSS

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
* keep-alive is kept small and its two devices long, and the copy is 4 % short. Moutc then keeps 16 to
* 35 nA at code 0 and the booster stays off its upper rail. At 2 % short it was left 7 nA at ff and 125 C.
Xkr KN VBN VSS VSS sg13_lv_nmos w=2.4u l=20u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 0.96 of Xka
Xkc XO VCN KN VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ MND's density, holds KN at VX like IOUTL

* PMOS MIRROR
* Min and Mout have four times the area of Minc at the same W/L. At 48/1 um their threshold mismatch bent
* INL (sigma 0.09 LSB at code 32 against the ladder's own 0.05), because gm/ID changes over the codes.
* 192/1 um cured that but raised the code-0 output at ff and 125 C from 16 to 82 nA.
Xmin XI MI VDD VDD sg13_lv_pmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ i_f about 4 at 10 uA, four times the cascodes' area
Xminc MI VCB XI VDD sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
Xmout XO MG VDD VDD sg13_lv_pmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ alike Min
* Moutc is narrow because its drain junction sets the output resistance at ff and 125 C. At Minc's 48/1 um
* IOUT changed by 5.4 nA/V there, against 1.0 nA/V at 8/1 um. Its gate is driven by the booster, so it
* needs no match with Minc.
Xmoutc IOUT GB XO VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmpd XD PD VDD VDD sg13_lv_pmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u $ drawn like Min
Xmpdc PD VCP XD VDD sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
Xmiq MI EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror off when off
* Pulling XO to VSS reverse-biases Moutc, because two off PMOS in series still leak about 1 nA at 27 C.
* Long, because at 0.3/1 um it took 12 nA of Moutc's 18 nA at code 0, ff and 125 C. With two in series,
* whose middle node is held by leakage alone, the linearity sweep lost its operating point at ff, -40 C.
Xxoq XO ENB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpdq PD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT CASCODE BIAS
* A diode at about 16 times Minc's full-scale density puts XI 0.13 V (slow) to 0.19 V (fast) below VDD at
* full scale, so Moutc keeps the rest of the 0.3 V. On VCP, XI would sit about 0.17 V lower.
Xcbn VCB VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA
Xcb VCB VCB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcbq VCB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BOOSTER
* Drives Moutc's gate so that XO follows XI. Mout then copies Min at Min's own drain voltage, and IOUT sees
* Moutc's output resistance times a loop gain of about 40 dB. The inputs are NMOS and the stage is folded,
* because XI and XO sit within 0.2 V of VDD. At enable GB starts at VDD and must slew down before IOUT
* rises. With 1 uA branches that took 0.8 us at slow, long enough for MG, behind the filter, to settle
* while XO charged to VDD, and IOUT overshot by 12.7 % of full scale. 3 uA branches cure it.
Xbt BT VBN VSS VSS sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tail, 3 uA
Xb1 BF1 XIH BT VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xb2 BF2 XO BT VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbpn BP VBN VSS VSS sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 uA
Xbp BP BP VDD VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xbs1 BF1 BP VDD VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, 0.15 V of VSD is enough
Xbs2 BF2 BP VDD VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xbc1 BM VCB BF1 VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ near Minc's density
Xbc2 GB VCB BF2 VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xbm1 BM BM VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbm2 GB BM VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Both capacitors are needed. Xcf carries the loop past Moutc at code 0, where Moutc's few tens of nA put
* the XO pole below the crossover (38 deg without it). Without Xcc the margin at code 63 was 44 deg.
Xcc GB VDD cap_cmim w=18.26u l=18.26u $ 0.5 pF to VDD, so GB moves with a supply step
Xcf GB XO cap_cmim w=14.14u l=14.14u $ 0.3 pF
Xgbq GB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbpq BP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbmq BM ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT FILTER AND UPDATE HOLD
* Mout's gate MG follows MI through Xrf, and every capacitance on MG goes to VDD (Mout's own gate, the
* MIM's bottom plate, Xrf's body and the route), so MG keeps Mout's VSG through a supply edge. The
* switch opens for the hold after each code edge and leaves MG on its capacitance while the steering
* pairs spike on MI. It sits on MI's side of Xrf, because its PMOS channel couples to TRACKB, which
* stays at VSS through a supply edge. On MG that coupling doubled the move of IOUT.
Xsn MI TRACK MR VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsp MI TRACKB MR VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide for slow, where MI is only 0.55 V above VSS
* Half-width dummies take back the charge that the switch's channels leave on MR when it opens.
Xdn MR TRACKB MR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdp MR TRACK MR VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xrf MR MG VDD rppd w=0.5u l=118u $ 60 kohm, rppd for its narrow spread over the corners
Xcmg MG VDD cap_cmim w=25.8u l=25.8u $ 1 pF beside Mout's 1.2 pF, bottom plate on VDD
* The booster's reference is held too. XI moves by up to 0.1 V between codes 0 and 63, and with XO
* following it a held Mout would change its current by 5 % through its drain.
Xsx XI TRACKB XIH VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ XI is within 0.3 V of VDD
Xcxh XIH VDD cap_cmim w=8.2u l=8.2u $ 0.1 pF

* WIRE LOADS
Xwmi MI VSS cparasitic c=40f
Xwmg MG VDD cparasitic c=20f $ routed over the mirror's well
Xwiout IOUT VSS cparasitic c=40f

.ends kowl_mirror
