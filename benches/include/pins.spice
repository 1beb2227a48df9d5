* bench pins: reference currents, output load, fixed logic levels

* ICAL and IREF, 100 nA through the source impedance of the plan
.subckt kosa_refs ICAL IREF VSS
Ical VSS ICAL 100n
Rical ICAL VSS 10G
Cical ICAL VSS 0.5p
Iref VSS IREF 100n
Rref IREF VSS 10G
Cref IREF VSS 0.5p
.ends kosa_refs

* static logic levels through kit buffers, as the calibration logic drives them
.subckt kosa_levels VDD VSS T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ code=16 offset=0 cal=0 chop=0
V0 A0 VSS {vdd*(code - 2*floor(code/2))}
V1 A1 VSS {vdd*(floor(code/2) - 2*floor(code/4))}
V2 A2 VSS {vdd*(floor(code/4) - 2*floor(code/8))}
V3 A3 VSS {vdd*(floor(code/8) - 2*floor(code/16))}
V4 A4 VSS {vdd*floor(code/16)}
* offset trim in nA, offset-binary as the logic drives it
V7 B0 VSS {vdd*((offset + 16) - 2*floor((offset + 16)/2))}
V8 B1 VSS {vdd*(floor((offset + 16)/2) - 2*floor((offset + 16)/4))}
V9 B2 VSS {vdd*(floor((offset + 16)/4) - 2*floor((offset + 16)/8))}
V10 B3 VSS {vdd*(floor((offset + 16)/8) - 2*floor((offset + 16)/16))}
V11 B4 VSS {vdd*floor((offset + 16)/16)}
V5 A5 VSS {vdd*cal}
V6 A6 VSS {vdd*chop}
X0 T0 A0 VDD VSS sg13g2_buf_1
X1 T1 A1 VDD VSS sg13g2_buf_1
X2 T2 A2 VDD VSS sg13g2_buf_1
X3 T3 A3 VDD VSS sg13g2_buf_1
X4 T4 A4 VDD VSS sg13g2_buf_1
X5 CAL A5 VDD VSS sg13g2_buf_1
X6 CHOP A6 VDD VSS sg13g2_buf_1
X12 EQ VSS VDD VSS sg13g2_buf_1
X7 O0 B0 VDD VSS sg13g2_buf_1
X8 O1 B1 VDD VSS sg13g2_buf_1
X9 O2 B2 VDD VSS sg13g2_buf_1
X10 O3 B3 VDD VSS sg13g2_buf_1
X11 O4 B4 VDD VSS sg13g2_buf_1
.ends kosa_levels
