* split: the n row is a stack in the order A B C, and the p row runs without a
* break only in the order A C B (p1 and p2 are ports, so the p row may break)
.SUBCKT split A B C X p1 p2 VGND VNB VPB VPWR
XNA X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB p2 B X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC p1 C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS split
