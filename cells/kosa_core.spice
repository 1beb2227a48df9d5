* kosa_core: the converter, every analog block
.subckt kosa_core VDD VSS IIN ICAL IREF OUT T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ COMP
Xbias VDD VSS IREF VBN VBP kosa_bias
Xswitch VDD VSS IIN ICAL X TO OUT CN CAL CHOP GA VBN IREF kosa_cal_switch
Xrect VDD VSS X GN VBN IREF VBP GA GA VGN VGN kosa_rect
Xztrim VDD VSS X VBN IREF O0 O1 O2 O3 O4 kosa_ztrim
Xsqdiv VDD VSS GN VCP IFB NFB NFB VBN VBP kosa_sqdiv
Xlpf VDD VSS VCP IFB VBN kosa_lpf
Xcap VCP VDD kosa_lpf_cap
Xtrim VDD VSS VCP TO T0 T1 T2 T3 T4 kosa_trim
Xcomp VDD VSS CN COMP CAL EQ VBN IREF VBP kosa_comp

* wire loads between blocks
Cw_iin IIN VSS 30f
Cw_x X VSS 15f
Cw_gn GN VSS 10f
Cw_vcp VCP VSS 60f
Cw_to TO VSS 15f
Cw_cn CN VSS 10f
Cw_out OUT VSS 30f
.ends kosa_core
