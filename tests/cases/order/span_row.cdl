* span_row: one row whose order is settled by the span of net c, which the
* first device's gate and the last device's diffusion both carry
.SUBCKT span_row c g2 g3 VNB
XP1 b c a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 b g2 a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT b g3 c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS span_row
