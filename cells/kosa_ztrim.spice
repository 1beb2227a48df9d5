* kosa_ztrim: input offset trim, -16 to +15 nA in 1 nA steps into the rectifier's input node X
.subckt kosa_ztrim VDD VSS X VBN VCN O0 O1 O2 O3 O4

* private bias line, a hundredth of one reference unit a finger
* The units hang on their own line because 47 um2 of extra gate on the
* rectifier's VBP line slowed its amplifier and cost 2.5 percent of mean
* square at 50 nA and 1 MHz.
XMzs1 ZQ VBN VSS VSS sg13_lv_nmos w=6u l=48u                $ one reference unit, 100 nA
XMzs2 VBZ VCN ZQ VSS sg13_lv_nmos w=4u l=4u                 $ cascode on IREF, as every precision copy
XMzd VBZ VBZ VDD VDD sg13_lv_pmos w=30u l=10.5u ng=100      $ 100 fingers of the unit

* binary units into X in fingers of the diode's unit, code 16 cancels the fixed pull
XMu0 D0 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u ng=1
XMu1 D1 VBZ VDD VDD sg13_lv_pmos w=0.6u l=10.5u ng=2
XMu2 D2 VBZ VDD VDD sg13_lv_pmos w=1.2u l=10.5u ng=4
XMu3 D3 VBZ VDD VDD sg13_lv_pmos w=2.4u l=10.5u ng=8
XMu4 D4 VBZ VDD VDD sg13_lv_pmos w=4.8u l=10.5u ng=16

* fixed pull through an NMOS mirror, 14 units that come out as about 16
* The pull is always on. An idle NMOS copy at VGS = 0 carried 0.9 nA at
* fast_hot, which an offset-binary code avoids. The copy reads 16 percent
* high from DIBL, so 14 units cancel code 16.
XMuf MI VBZ VDD VDD sg13_lv_pmos w=4.2u l=10.5u ng=14
XMmd MI MI VSS VSS sg13_lv_nmos w=1u l=16u      $ long L, the copy's drain sits at X, about 0.2 V above the diode
XMmc X MI VSS VSS sg13_lv_nmos w=1u l=16u

* bit inverters, minimum size
XMi0p OB0 O0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi0n OB0 O0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi1p OB1 O1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi1n OB1 O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi2p OB2 O2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi2n OB2 O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi3p OB3 O3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi3n OB3 O3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi4p OB4 O4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi4n OB4 O4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* steering, into X when the bit is set, else dumped to VSS
XMs0 X OB0 D0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd0 VSS O0 D0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs1 X OB1 D1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd1 VSS O1 D1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs2 X OB2 D2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd2 VSS O2 D2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs3 X OB3 D3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd3 VSS O3 D3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs4 X OB4 D4 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd4 VSS O4 D4 VDD sg13_lv_pmos w=0.3u l=0.13u

Cw0 X VSS 3f
.ends kosa_ztrim
