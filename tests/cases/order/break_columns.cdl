* break_columns: one unavoidable break in each row. XNA and XNB meet on VGND
* and XNC stands alone; XPB and XPC meet on VPWR and XPA stands alone.
.SUBCKT break_columns A B C a b c d e f g h VGND VNB VPB VPWR
XNA a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC c C d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA e A f VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB g B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC h C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS break_columns
