* kosa_rect: regulated common-gate input and class-AB full-wave rectifier
.subckt kosa_rect VDD VSS X ROUT VBN VCN VBP GA G VGA VGN

* input bias sink, 300 nA
* three whole reference units, because scaling the 48 um device by W is not accurate
XMsx1 XQ1 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMsx2 X VCN XQ1 VSS sg13_lv_nmos w=4u l=8u ng=2
XMsx3 XQ2 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMsx4 X VCN XQ2 VSS sg13_lv_nmos w=4u l=8u ng=2
XMsx5 XQ3 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMsx6 X VCN XQ3 VSS sg13_lv_nmos w=4u l=8u ng=2

* common-gate input, weak inversion for gm, 1 um2 of gate on G
XMcg D G X VSS sg13_lv_nmos w=2u l=0.5u

* regulation amplifier, loop gain about 4
* XMl and XMr replicate XMcg and XMa at a third of the current, so the
* amplifier output sits at X plus one XMcg gate voltage at every corner.
* GA and G are two ports that kosa_core joins, so that the stability
* testbench can inject between them.
XMa GA X VSS VSS sg13_lv_nmos w=1.5u l=20u
XMl GA GA XR VSS sg13_lv_nmos w=1.2u l=0.5u
XMr XR XR VSS VSS sg13_lv_nmos w=0.5u l=20u
XMia GA VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=12

* PMOS mirror to Z
* self-cascoded (top 32 times stronger) so that the copy ignores the Z swing
XMd1 DE D VDD VDD sg13_lv_pmos w=2u l=2u
XMd2 D D DE VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMz1 ZE D VDD VDD sg13_lv_pmos w=2u l=2u
XMz2 Z D ZE VDD sg13_lv_pmos w=16u l=0.5u ng=2

* bias subtraction at Z, a copy of the input sink
* XMsz7 is a replica of XMcg on G, so the VCN cascodes see the same drain
* voltage as those on X. Without it the sinks differ by 3 nA at fast_hot.
XMsz1 ZQ1 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMsz2 ZC VCN ZQ1 VSS sg13_lv_nmos w=4u l=8u ng=2
XMsz3 ZQ2 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMsz4 ZC VCN ZQ2 VSS sg13_lv_nmos w=4u l=8u ng=2
XMsz5 ZQ3 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMsz6 ZC VCN ZQ3 VSS sg13_lv_nmos w=4u l=8u ng=2
XMsz7 Z G ZC VSS sg13_lv_nmos w=2u l=0.5u

* follower gate amplifier
* Holds Z near D, which cuts the Z swing at each reversal about fivefold.
* The load is a long triode PMOS acting as a resistor, so the gain stays low
* and the loop keeps its margin whatever the follower current. VGA and VGN
* are joined in kosa_core, as GA and G are.
XMzt ZT VBN VSS VSS sg13_lv_nmos w=24u l=48u
XMz3 VGA Z ZT VSS sg13_lv_nmos w=4u l=0.5u
XMz4 VDD D ZT VSS sg13_lv_nmos w=4u l=0.5u
XMzr VGA VSS VDD VDD sg13_lv_pmos w=0.15u l=6.5u

* class-AB followers, Ip*In = Iq^2
XMn S VGN Z VSS sg13_lv_nmos w=1u l=1u
XMp P VGP Z VDD sg13_lv_pmos w=2u l=1u

* follower battery, Iq about 0.5 nA
* replicas at twice the follower W carry 1 nA, and XCb keeps the battery
* stiff while the amplifier swings both gates
XCb VGN VGP cap_cmim w=6u l=6u
XMnr VGN VGN ZR VSS sg13_lv_nmos w=2u l=1u
XMpr VGP VGP ZR VDD sg13_lv_pmos w=4u l=1u
XMib1 VGP VBN IB1 VSS sg13_lv_nmos w=0.3u l=48u
XMib2 IB1 VBN IB2 VSS sg13_lv_nmos w=0.3u l=48u
XMib3 IB2 VBN IB3 VSS sg13_lv_nmos w=0.3u l=48u
XMib4 IB3 VBN VSS VSS sg13_lv_nmos w=0.3u l=48u

* negative half into the sum
* stacked-diode cascode mirror, so both lower devices see the same VDS
* The lower pair sets the half-gain mismatch, which the offset calibration
* can't tell from an offset, so it has 8 um2 a device (half the sigma of 2 um2).
* At fast_hot the diodes sit below 4 UT, so XMc2 only copies XMc1 if its drain
* is at P as well. XMc3 holds it there from PK, one XMc0 diode above P on the
* keep-alive current, and XCk carries P's steps to PK, which the keep-alive
* alone charges in microseconds. Without XMc3 the mirror read 20 percent high
* at 2.7 nA.
XMc1 P P P1 VSS sg13_lv_nmos w=0.5u l=8u
XMi1 P1 P1 VSS VSS sg13_lv_nmos w=1u l=8u
XMi2 Q2 P1 VSS VSS sg13_lv_nmos w=1u l=8u
XMc2 Q3 P Q2 VSS sg13_lv_nmos w=0.5u l=8u
XMc3 S PK Q3 VSS sg13_lv_nmos w=0.5u l=8u
XMc0 PK PK P VSS sg13_lv_nmos w=0.5u l=8u
XCk PK P cap_cmim w=6u l=6u

* keep-alive current, about 2 nA
* P never collapses when Ip stops, which removes a microsecond discharge
* tail on S. The matched copy takes the same current back out of S.
XMk1 PK VBP VDD VDD sg13_lv_pmos w=0.5u l=8u
XMk2 S VBP VDD VDD sg13_lv_pmos w=0.5u l=8u

* sum and output, small for speed, the trim takes up their gain
XMs1 SE S VDD VDD sg13_lv_pmos w=1u l=1u
XMs2 S S SE VDD sg13_lv_pmos w=4u l=0.5u
XMo1 OE S VDD VDD sg13_lv_pmos w=1u l=1u
XMo2 ROUT S OE VDD sg13_lv_pmos w=4u l=0.5u

* wire loads
Cw1 X VSS 5f
Cw2 G VSS 3f
Cw3 D VSS 3f
Cw4 Z VSS 3f
Cw5 S VSS 3f
Cw6 P VSS 2f
Cw7 VGN VSS 3f
.ends kosa_rect
