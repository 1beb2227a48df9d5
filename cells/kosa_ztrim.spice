* kosa_ztrim: input offset trim, -16 to +15 nA in 1 nA steps into the rectifier's input node X
.subckt kosa_ztrim VDD VSS X VBN VCN O0 O1 O2 O3 O4

* private bias line, a hundredth of one reference unit a finger
* The units hang on their own line because 47 um2 of extra gate on the
* rectifier's VBP line slowed its amplifier and cost 2.5 percent of mean
* square at 50 nA and 1 MHz.
XMzs1 ZQ VBN VSS VSS sg13_lv_nmos w=6u l=48u                $ one reference unit, 100 nA
XMzs2 VBZ VCN ZQ VSS sg13_lv_nmos w=4u l=4u                 $ cascode on IREF, as every precision copy
XMzd VBZ VBZ VDD VDD sg13_lv_pmos w=30u l=10.5u ng=100      $ 100 fingers of the unit

* binary units into X, one finger of the diode each, code 16 cancels the fixed pull
XMu0a D0 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu1a D1 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu1b D1 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu2a D2 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu2b D2 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu2c D2 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu2d D2 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3a D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3b D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3c D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3d D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3e D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3f D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3g D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu3h D3 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4a D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4b D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4c D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4d D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4e D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4f D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4g D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4h D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4i D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4j D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4k D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4l D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4m D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4n D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4o D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMu4p D4 VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u

* fixed pull through an NMOS mirror, 14 units that come out as about 16
* The pull is always on. An idle NMOS copy at VGS = 0 carried 0.9 nA at
* fast_hot, which an offset-binary code avoids. The copy reads 16 percent
* high from DIBL, so 14 units cancel code 16.
XMufa MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufb MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufc MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufd MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufe MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMuff MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufg MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufh MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufi MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufj MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufk MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufl MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufm MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
XMufn MI VBZ VDD VDD sg13_lv_pmos w=0.3u l=10.5u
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
