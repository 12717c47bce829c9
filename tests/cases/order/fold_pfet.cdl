* fold_pfet: the 2.0 um pfet folds into two 1.0 um fingers; continuation lines,
* an M prefix and upper-case parameters are part of the test.
.SUBCKT fold_pfet A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.65 L=0.15
XP Y A VPWR VPB
* a comment between continuation lines
+ sky130_fd_pr__pfet_01v8 w = 2.0
+ l=0.15
.ENDS fold_pfet
