* th24comp_1: static NCL TH24comp; X rises when (A + B)(C + D) is high, falls when every input is low
.SUBCKT th24comp_1 A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O

* set, pulls z low on (A + B)(C + D)
XSETA z A sab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETB z B sab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETC sab C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSETD sab D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* hold1, keeps z low while X is high and any input is high; the inputs sit
* at z, so that hn stays off z while reset charges it
XH1A z A hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1B z B hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1C z C hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1D z D hn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH1 hn X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset, pulls z high when every input is low
XRSTA r1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTB r2 B r1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTD r3 D r2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XRSTC z C r3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* hold0, keeps z high while X is low and neither A nor B, or neither C nor D, is high
XH0 z X hp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0A hp A ha VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0B ha B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0C hp C hc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XH0D hc D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output inverter, pfet narrowed to balance the four-high reset stack
XOUTN X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XOUTP X z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
.ENDS th24comp_1
