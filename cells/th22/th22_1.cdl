* th22_1: static NCL TH22 (C-element); X rises when A and B are high, falls when both are low
.SUBCKT th22_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O

* set, pulls z low on AB
XSETB z B sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETA sn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold1, keeps z low while X is high and A or B is high
XH1 z X hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1A hn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1B hn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset, pulls z high when A and B are low
XRSTB z B rp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTA rp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* hold0, keeps z high while X is low and A or B is low
XH0 z X hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0A hp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0B hp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter
XOUTN X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOUTP X z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS th22_1
