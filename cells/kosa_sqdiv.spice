* kosa_sqdiv: up-down translinear squarer/divider, Isq = r^2 / Iout
.subckt kosa_sqdiv VDD VSS GN VCP IFB NFB NG VBN VBP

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
XMcc GN GN GC VSS sg13_lv_nmos w=12u l=1u  $ wide, low VGS so that Mc keeps some VDS; drawn as two 6 um halves
XMc GC GN A VSS sg13_lv_nmos w=2u l=2u     $ 4 um2 for the loop's matching, GN load kept small
XMa VSS VSS A VDD sg13_lv_pmos w=3u l=2u   $ about one square, exponent matched to the NMOS pair

* branch B
XMdc VCP GN DC VSS sg13_lv_nmos w=12u l=1u $ same as Mcc, the cancellation needs equal geometry
XMd DC GN B VSS sg13_lv_nmos w=2u l=2u     $ same as Mc
XMb NFB VSS B VDD sg13_lv_pmos w=3u l=2u   $ same as Ma

* Iout return from the filter's copy on IFB
XMnd IFB IFB VSS VSS sg13_lv_nmos w=2u l=32u          $ W/L 1/16 keeps VGS above 4 UT at 20 nA and fast_hot; 64 um2 for matching, Iout goes as its square root
XMns NFB IFB VSS VSS sg13_lv_nmos w=2u l=32u          $ same as XMnd

* node B regulation, Mf sinks I0 + Isq - Iout
* NFB and the gate NG are two ports that kosa_core joins, so that the
* stability testbench can inject between them
XMf B NG VSS VSS sg13_lv_nmos w=1u l=1u               $ sets NFB about one VGS up, leaving Mb its VSD
XCc NFB B cap_cmim w=3.65u l=3.65u                    $ Miller split of the NFB and B poles, 20 fF; without it the margin was under 10 degrees
XMi0a B VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2        $ I0 = 300 nA, above the largest Iout - Isq
XMi0b B VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMi0c B VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2
.ends kosa_sqdiv
