* kosa_lpf_cap: 104 pF filter capacitor, 16 cmim units
* 65.8 um square at 1.5 fF/um2 gives 6.5 pF a unit; 104 pF puts fc near 6.7 kHz at full scale
* and the 50 kHz ripple near 6 percent at typical
.subckt kosa_lpf_cap TOP BOT
XC1 TOP BOT cap_cmim w=65.8u l=65.8u
XC2 TOP BOT cap_cmim w=65.8u l=65.8u
XC3 TOP BOT cap_cmim w=65.8u l=65.8u
XC4 TOP BOT cap_cmim w=65.8u l=65.8u
XC5 TOP BOT cap_cmim w=65.8u l=65.8u
XC6 TOP BOT cap_cmim w=65.8u l=65.8u
XC7 TOP BOT cap_cmim w=65.8u l=65.8u
XC8 TOP BOT cap_cmim w=65.8u l=65.8u
XC9 TOP BOT cap_cmim w=65.8u l=65.8u
XC10 TOP BOT cap_cmim w=65.8u l=65.8u
XC11 TOP BOT cap_cmim w=65.8u l=65.8u
XC12 TOP BOT cap_cmim w=65.8u l=65.8u
XC13 TOP BOT cap_cmim w=65.8u l=65.8u
XC14 TOP BOT cap_cmim w=65.8u l=65.8u
XC15 TOP BOT cap_cmim w=65.8u l=65.8u
XC16 TOP BOT cap_cmim w=65.8u l=65.8u
.ends kosa_lpf_cap
