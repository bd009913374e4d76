.subckt ccia VDD VSS INP INN VCM OUT PHI1 PHI2 FBB
* clocks
xclk VDD VSS PHI1 PHI2 P1 P1B P2 P2B clkbuf

* input and feedback paths
xchopin VDD VSS INP INN CP CN P1 P1B P2 P2B chop_in
xchopfb VDD VSS OF VCM FP FN P1 P1B P2 P2B chop_fb
xcaps VSS CP CN FP FN VGP VGN capbank
xpseudo VCM VGP VGN pseudores

* ota: VGP is the non-inverting input in phase 1
xpair VGP VGN S XP XN WELL VFOLD VSS inpair
xchopout VDD VSS XP XN AP AN YP YN ZP ZN P1 P1B P2 P2B chop_out
xfold VDD VSS S XP XN AP AN YP YN ZP ZN O1 VBP VBN VBNC VBPC fold
xstage2 VDD VSS O1 OUT VBP PG stage2

* power-on settling
xsettle VDD VSS VBP VCM VGP VGN PG OUT OF FP FN INP INN CP CN ZERO settle

* ripple-reduction loop
xrrl VDD VSS OUT VCM XP XN P1 P1B P2 P2B VBP VBN ZERO rrl

* bias and forward body bias
xbetaref VDD VSS VBP VBN VBNC VBPC VFOLD IB betaref
xbulkgen VDD VSS S IB GEN GEN bulkgen
xbulkmux VDD VSS FBB S GEN WELL bulkmux

* estimated wire loads
cw_s S VSS 20f
cw_xp XP VSS 10f
cw_xn XN VSS 10f
cw_o1 O1 VSS 15f
cw_out OUT VSS 40f
cw_vcm VCM VSS 30f
.ends ccia
