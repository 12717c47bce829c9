* synthetic24: a TH44-like cell, 24 placed gates after folding (reset pfets 2.0 um -> 2 x 1.0)
* used by tests/test_order.py and to size DEFAULT_RLIMIT in cellgen/order.py
.SUBCKT synthetic24 A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O
XSETA z A s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSETB s1 B s2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSETC s2 C s3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSETD s3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XH1X z X hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1A hn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1B hn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1C hn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1D hn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOUTN X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XRSTA z A r1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XRSTB r1 B r2 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XRSTC r2 C r3 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XRSTD r3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XH0X z X hp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0A hp A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0B hp B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0C hp C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XH0D hp D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOUTP X z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS synthetic24
