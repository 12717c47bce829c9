* thxor0_1, xmid form: the hold0 X pfet between the A, B pair at VPWR and the C, D pair at z
.SUBCKT thxor0_1_xmid A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O

* set, pulls z low on AB + CD
XSETB z B sab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETA sab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETD z D scd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETC scd C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold1, keeps z low while X is high and any input is high; the inputs sit
* at z, so that hn stays off z while reset charges it
XH1A z A hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1B z B hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1C z C hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1D z D hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1 hn X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset, pulls z high when every input is low
XRSTC r1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTD r2 D r1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTB r3 B r2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTA z A r3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* hold0, keeps z high while X is low and neither AB nor CD is high; A and B
* at VPWR, X between the pairs, C and D at z
XH0A hq A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0B hq B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0 hp X hq VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0C z C hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0D z D hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
XOUTN X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOUTP X z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.66 l=0.15
.ENDS thxor0_1_xmid
