* inv3: three inverters on shared rails.  Each row's diffusion graph is a star
* (VGND or VPWR to a, b, c): four odd-degree nets, so at least one break a row.
.SUBCKT inv3 A B C VGND VNB VPB VPWR a b c
XNA a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC c C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA a A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB b B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC c C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS inv3
