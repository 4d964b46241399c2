.include kowl_bias.sp
.include kowl_ladder.sp
.include kowl_logic.sp
.include kowl_ota.sp
.include kowl_mirror.sp

.subckt kowl D0 D1 D2 D3 D4 D5 EN IREF IOUT VDD VSS
Xbias IREF VG VG VCN VCP VBN VBP LIFT EN ENB VDD VSS kowl_bias
Xlogic D0 D1 D2 D3 D4 D5 EN GC S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 ENB VBN TRACK TRACKB VDD VSS kowl_logic
Xladder VG S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 IOUTL DUMPL LIFT VDD VSS kowl_ladder
Xota DUMPL IOUTL GC VBN VBP EN ENB VDD VSS kowl_ota
Xmirror GC IOUTL DUMPL IOUT VCN VCP VBN EN ENB TRACK TRACKB VDD VSS kowl_mirror

* ROUTES BETWEEN BLOCKS
* The ladder's own wiring comes from its extraction. These are the routes out of it, about 100 um of
* Metal2 each at 0.3 fF/um with fringe and neighbours.
Xwvg VG VSS cparasitic c=30f
Xwlift LIFT VSS cparasitic c=30f
Xwioutl IOUTL VSS cparasitic c=30f
Xwdumpl DUMPL VSS cparasitic c=30f
.ends kowl
