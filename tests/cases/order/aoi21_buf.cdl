* aoi21_buf: X = !(!(A&B | C)); small enough to check against brute force.
.SUBCKT aoi21_buf A B C VGND VNB VPB VPWR X
XNA y A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA q A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB q B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC y C q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPO X y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS aoi21_buf
