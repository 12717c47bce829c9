* pair_ring: the p row holds a loop of three pfets on the internal nets m and y
* and one pfet on ports; the n row is a stack in the order D B C A.
.SUBCKT pair_ring A B C D X p q VGND VNB VPB VPWR
XND X D n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA VPWR A m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB m B y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD p D q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS pair_ring
