* static NCL gate with set function AB + CD, a schematic of thxor0_1's function for the arc tests
.SUBCKT ab_cd_gate A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O

* set, pulls z low on AB + CD
XSETB z B sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETA sa A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETD z D sc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETC sc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold1, keeps z low while X is high and any input is high
XH1 z X hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1A hn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1B hn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1C hn C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1D hn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset, pulls z high when every input is low
XRSTD z D r3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTC r3 C r2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTB r2 B r1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTA r1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* hold0, keeps z high while X is low and neither AB nor CD is high
XH0 z X hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0C hp C hq VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0D hp D hq VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0A hq A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0B hq B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
XOUTN X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOUTP X z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS ab_cd_gate
