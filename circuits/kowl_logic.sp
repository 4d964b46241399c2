.subckt kowl_logic D0 D1 D2 D3 D4 D5 EN GC S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 ENB VBN TRACK TRACKB VDD VSS

* ENABLE
Xenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT LOOP READY
* The ladder stays parked on DUMPL until GC has passed about 0.35 V and a delay has run out, so the bias,
* the mirror and the loop sit at their code-0 levels before the current moves to IOUTL. GC is near 0.6 V
* at code 0, so READY also holds at DC.
Xrdn RDB GC VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips near 0.35 V, below GC at code 0
Xrdp RDB VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.23 to 0.32 uA over the corners, the only static draw
Xrdi READY RDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrdj READY RDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RELEASE DELAY
* WAIT is precharged to VDD and runs down slowly once READY is high. Every weakly driven node here
* settles at VSS in normal operation, because the gmin stepping of the operating point pulls nodes
* towards VSS. A timer that ends at VDD through a weak device was lost in the linearity sweep.
Xwpr WAIT READY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge while not ready
Xwpe WAIT EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restarts the delay on every EN pulse
Xwd1 WAIT READY wdx VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, 0.5 to 0.6 uA
Xwd2 wdx READY VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xwcap WAIT VSS cap_cmim w=21.6u l=21.6u $ 0.7 pF

* STEER = EN AND NOT WAIT
* ENB takes STEER down directly, so EN low parks the ladder without waiting for GC or the delay.
Xsta STX ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xstb STEER WAIT STX VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xstc STEER ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstd STEER WAIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UPDATE HOLD
* Any edge of D charges HL to VDD for about 15 ns. HL then runs down through Xhl1, a third of a VBN unit
* current, and Mout's gate is held until HL falls below the inverter's threshold, about 1.5 us later, so
* the steering pairs' spikes stay on MI. The hold time follows IREF. With a sink gated from VDD the hold
* grew so long at slow, 125 C and 1.08 V that the linearity staircase read the carries before the release.
* HL rests at VSS, where the operating point's gmin stepping pulls it. With HL resting at VDD through a
* weak pull-up, 11 of 30 bench operating points fell back to source stepping. While STEER is low HL is
* held at VSS, so EN and the supply ramp start without a hold.
Xe0 D0 HL VDD VSS kowl_edge
Xe1 D1 HL VDD VSS kowl_edge
Xe2 D2 HL VDD VSS kowl_edge
Xe3 D3 HL VDD VSS kowl_edge
Xe4 D4 HL VDD VSS kowl_edge
Xe5 D5 HL VDD VSS kowl_edge
Xhl1 HL VBN VSS VSS sg13_lv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.33 uA from IREF, so the hold time follows IREF and not temperature
Xhlc HL VSS cap_cmim w=21.6u l=21.6u $ 0.7 pF
Xsbp STEERB STEER VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsbn STEERB STEER VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhls HL STEERB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhnp HN HL VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the slow ramp on HL draws little
Xhnn HN HL VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhbp HB HN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhbn HB HN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH DRIVE
* TRACK and TRACKB open the switch between MI and the filter at once, and close it over about 0.3 us,
* so the held gate joins the filter gradually.
Xtkl tkfeed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise, about 0.5 uA
Xtkp TRACK HB tkfeed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtkn TRACK HB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtkc TRACK VSS cap_cmim w=9.1u l=9.1u $ 0.125 pF
Xtbp TRACKB HN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtbn TRACKB HN tbsink VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtbl tbsink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow fall
Xtbc TRACKB VSS cap_cmim w=9.1u l=9.1u

* BIT GATES
* OFFk = not (Dk and STEER), ONk = not OFFk, so every steering pair parks on DUMPL while STEER is low.
Xb0pa off0 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb0pb off0 STEER VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb0na off0 D0 b0x VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb0nb b0x STEER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb0ip on0 off0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb0in on0 off0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb1pa off1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb1pb off1 STEER VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb1na off1 D1 b1x VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb1nb b1x STEER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb1ip on1 off1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb1in on1 off1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb2pa off2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2pb off2 STEER VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2na off2 D2 b2x VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2nb b2x STEER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2ip on2 off2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2in on2 off2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb3pa off3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb3pb off3 STEER VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb3na off3 D3 b3x VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb3nb b3x STEER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb3ip on3 off3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb3in on3 off3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb4pa off4 D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb4pb off4 STEER VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb4na off4 D4 b4x VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb4nb b4x STEER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb4ip on4 off4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb4in on4 off4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb5pa off5 D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb5pb off5 STEER VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb5na off5 D5 b5x VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb5nb b5x STEER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb5ip on5 off5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb5in on5 off5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEERING DRIVERS
* Sk = not (OFFk or SBk) and SBk = not (ONk or Sk), so a line rises only once the other is below about
* 0.35 V. A pair then passes through S = SB = 0, where the PMOS halves of its transmission gates hold both
* steering gates at VG, so the gate that turns on is up before the other falls. Both edges are slow, because
* a steering gate that moves in a few ns pushes its channel charge through IOUTL faster than the output loop
* can follow.
Xs0l s0feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ rising edge, about 0.5 uA into 0.3 pF
Xs0pa s0stack off0 s0feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs0pb S0 SB0 s0stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs0na S0 off0 s0sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs0nb S0 SB0 s0sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs0m s0sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ falling edge, so the turning-on gate rises gradually
Xs0c S0 VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF
Xsb0l sb0feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb0pa sb0stack on0 sb0feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb0pb SB0 S0 sb0stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb0na SB0 on0 sb0sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb0nb SB0 S0 sb0sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb0m sb0sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb0c SB0 VSS cap_cmim w=14.1u l=14.1u
Xs1l s1feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1pa s1stack off1 s1feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1pb S1 SB1 s1stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1na S1 off1 s1sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs1nb S1 SB1 s1sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs1m s1sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1c S1 VSS cap_cmim w=14.1u l=14.1u
Xsb1l sb1feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb1pa sb1stack on1 sb1feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb1pb SB1 S1 sb1stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb1na SB1 on1 sb1sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb1nb SB1 S1 sb1sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb1m sb1sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb1c SB1 VSS cap_cmim w=14.1u l=14.1u
Xs2l s2feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs2pa s2stack off2 s2feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2pb S2 SB2 s2stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2na S2 off2 s2sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs2nb S2 SB2 s2sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs2m s2sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs2c S2 VSS cap_cmim w=14.1u l=14.1u
Xsb2l sb2feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb2pa sb2stack on2 sb2feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb2pb SB2 S2 sb2stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb2na SB2 on2 sb2sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb2nb SB2 S2 sb2sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb2m sb2sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb2c SB2 VSS cap_cmim w=14.1u l=14.1u
Xs3l s3feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs3pa s3stack off3 s3feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs3pb S3 SB3 s3stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs3na S3 off3 s3sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs3nb S3 SB3 s3sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs3m s3sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs3c S3 VSS cap_cmim w=14.1u l=14.1u
Xsb3l sb3feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb3pa sb3stack on3 sb3feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb3pb SB3 S3 sb3stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb3na SB3 on3 sb3sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb3nb SB3 S3 sb3sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb3m sb3sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb3c SB3 VSS cap_cmim w=14.1u l=14.1u
Xs4l s4feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs4pa s4stack off4 s4feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs4pb S4 SB4 s4stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs4na S4 off4 s4sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs4nb S4 SB4 s4sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs4m s4sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs4c S4 VSS cap_cmim w=14.1u l=14.1u
Xsb4l sb4feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb4pa sb4stack on4 sb4feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb4pb SB4 S4 sb4stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb4na SB4 on4 sb4sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb4nb SB4 S4 sb4sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb4m sb4sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb4c SB4 VSS cap_cmim w=14.1u l=14.1u
Xs5l s5feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs5pa s5stack off5 s5feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs5pb S5 SB5 s5stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs5na S5 off5 s5sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs5nb S5 SB5 s5sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs5m s5sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs5c S5 VSS cap_cmim w=14.1u l=14.1u
Xsb5l sb5feed VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb5pa sb5stack on5 sb5feed VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb5pb SB5 S5 sb5stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb5na SB5 on5 sb5sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb5nb SB5 S5 sb5sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsb5m sb5sink VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xsb5c SB5 VSS cap_cmim w=14.1u l=14.1u
.ends kowl_logic

* EDGE DETECTOR
* PULL is driven to VDD while D and its delayed copy DD differ.
.subckt kowl_edge D PULL VDD VSS
Xi1p DN D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi1n DN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p DD DN VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow, sets the pulse
Xi2n DD DN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdc DD VSS cap_cmim w=5.2u l=5.2u $ 40 fF
Xi3p DDN DD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi3n DDN DD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrise rx DN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so twelve stacks leak little into HL at 125 C
Xrisd PULL DD rx VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfall fx D VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfald PULL DDN fx VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kowl_edge
