* kosa_cal in d_cosim, with bridges and kit buffers on its outputs
.subckt kosa_cal_logic VDD VSS CLK RST_N COMP T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ DONE LIMIT hold=0 code=16 offset=0

* inputs
* One threshold at half the supply leaves no unknown band, so a slow edge can never reach
* Icarus as x and count as a second clock edge.
aclk [CLK RST_N COMP] [clk_d rst_n_d comp_d] kosa_cal_input
.model kosa_cal_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5n fall_delay=5n

* logic
* Icarus takes every input as 0 at time zero without an event, so the deck must pull RST_N
* low after time zero to reset the logic.
* The output delay is 50 ns because with 5 ns a transient step could end well past a logic
* output, and d_cosim then cut the step back behind Icarus time (time reversal errors).
* signoff replaces $ROOT with the project's root and links the compiled design into the run folder.
alogic [clk_d rst_n_d comp_d] [t4_d t3_d t2_d t1_d t0_d o4_d o3_d o2_d o1_d o0_d cal_d chop_d eq_d done_d limit_d] kosa_cal_vvp
.model kosa_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kosa_cal.vvp"] delay=50n

* outputs
aout [t4_d t3_d t2_d t1_d t0_d o4_d o3_d o2_d o1_d o0_d cal_d chop_d eq_d done_d limit_d] [t4_a t3_a t2_a t1_a t0_a o4_a o3_a o2_a o1_a o0_a cal_a chop_a eq_a done_a limit_a] kosa_cal_output
.model kosa_cal_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5n t_fall=5n

* held code
* With hold = 1 the buffers take a fixed code and offset with CAL, CHOP and EQ low, so that a bench
* can rerun sines at the code that the logic found without a second calibration.
Bh4 t4_h VSS V = {hold} > 0.5 ? {vdd*floor(code/16)} : v(t4_a)
Bh3 t3_h VSS V = {hold} > 0.5 ? {vdd*(floor(code/8) - 2*floor(code/16))} : v(t3_a)
Bh2 t2_h VSS V = {hold} > 0.5 ? {vdd*(floor(code/4) - 2*floor(code/8))} : v(t2_a)
Bh1 t1_h VSS V = {hold} > 0.5 ? {vdd*(floor(code/2) - 2*floor(code/4))} : v(t1_a)
Bh0 t0_h VSS V = {hold} > 0.5 ? {vdd*(code - 2*floor(code/2))} : v(t0_a)
Bho4 o4_h VSS V = {hold} > 0.5 ? {vdd*floor((offset + 16)/16)} : v(o4_a)
Bho3 o3_h VSS V = {hold} > 0.5 ? {vdd*(floor((offset + 16)/8) - 2*floor((offset + 16)/16))} : v(o3_a)
Bho2 o2_h VSS V = {hold} > 0.5 ? {vdd*(floor((offset + 16)/4) - 2*floor((offset + 16)/8))} : v(o2_a)
Bho1 o1_h VSS V = {hold} > 0.5 ? {vdd*(floor((offset + 16)/2) - 2*floor((offset + 16)/4))} : v(o1_a)
Bho0 o0_h VSS V = {hold} > 0.5 ? {vdd*((offset + 16) - 2*floor((offset + 16)/2))} : v(o0_a)
Bhcal cal_h VSS V = {hold} > 0.5 ? 0 : v(cal_a)
Bhchop chop_h VSS V = {hold} > 0.5 ? 0 : v(chop_a)
Bheq eq_h VSS V = {hold} > 0.5 ? 0 : v(eq_a)

Xb4 T4 t4_h VDD VSS sg13g2_buf_1
Xb3 T3 t3_h VDD VSS sg13g2_buf_1
Xb2 T2 t2_h VDD VSS sg13g2_buf_1
Xb1 T1 t1_h VDD VSS sg13g2_buf_1
Xb0 T0 t0_h VDD VSS sg13g2_buf_1
Xbo4 O4 o4_h VDD VSS sg13g2_buf_1
Xbo3 O3 o3_h VDD VSS sg13g2_buf_1
Xbo2 O2 o2_h VDD VSS sg13g2_buf_1
Xbo1 O1 o1_h VDD VSS sg13g2_buf_1
Xbo0 O0 o0_h VDD VSS sg13g2_buf_1
Xbcal CAL cal_h VDD VSS sg13g2_buf_1
Xbchop CHOP chop_h VDD VSS sg13g2_buf_1
Xbeq EQ eq_h VDD VSS sg13g2_buf_1
Xbdone DONE done_a VDD VSS sg13g2_buf_1
Xblimit LIMIT limit_a VDD VSS sg13g2_buf_1
.ends kosa_cal_logic
