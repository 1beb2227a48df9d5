* kosa_sqdiv: up-down translinear squarer/divider, Isq = r^2 / Iout
.subckt kosa_sqdiv VDD VSS GN VCP VBN VBP

* The loop is Mc, Ma (branch A, both carry r) and Md, Mb (branch B).
* Mc and Md share GN, Ma and Mb have their gates on VSS, and bulks stay on the rails,
* so r * r = Isq * Iout up to the pair exponents. The NMOS pair's exponent
* is lower than the PMOS pair's and falls with inversion level in the same
* way, so we run the PMOS pair at about three times the NMOS inversion level
* (Ma and Mb near one square) to keep the two exponents equal over the range.
*
* Mcc and Mdc share GN too. In weak inversion their source difference equals
* the A to B difference, so Mc and Md always see the same VDS and their DIBL
* cancels, even where that VDS falls below 4 UT.

* branch A, r in from the rectifier
XMcc GN GN GC VSS sg13_lv_nmos w=6u l=1u   $ wide, low VGS so that Mc keeps some VDS; small gate on GN for speed
XMc GC GN A VSS sg13_lv_nmos w=2u l=2u     $ 4 um2 for the loop's matching, GN load kept small
XMa VSS VSS A VDD sg13_lv_pmos w=3u l=2u   $ about one square, exponent matched to the NMOS pair

* branch B
XMdc VCP GN DC VSS sg13_lv_nmos w=6u l=1u  $ same as Mcc, the cancellation needs equal geometry
XMd DC GN B VSS sg13_lv_nmos w=2u l=2u     $ same as Mc
XMb NFB VSS B VDD sg13_lv_pmos w=3u l=2u   $ same as Ma

* Iout copy for the divider input, same 100 fingers as the log device
XMcp IFB VCP VDD VDD sg13_lv_pmos w=50u l=12u ng=100   $ PMOS copy, accurate without a cascode
XMnd IFB IFB VSS VSS sg13_lv_nmos w=2u l=32u          $ W/L 1/16 keeps VGS above 4 UT at 20 nA and fast_hot; 64 um2 for matching, Iout goes as its square root
XMns NFB IFB VSS VSS sg13_lv_nmos w=2u l=32u          $ same as XMnd

* node B regulation, Mf sinks I0 + Isq - Iout
XMf B NFB VSS VSS sg13_lv_nmos w=1u l=1u               $ sets NFB about one VGS up, leaving Mb its VSD
XMi0a B VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2        $ I0 = 300 nA, above the largest Iout - Isq
XMi0b B VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMi0c B VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2

Cw1 GN VSS 5f
Cw2 A VSS 3f
Cw3 B VSS 3f
Cw4 NFB VSS 3f
.ends kosa_sqdiv
