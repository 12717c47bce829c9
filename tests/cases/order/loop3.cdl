* loop3: three nfets in a loop on the internal nets a, b and c; a row keeps at
* most two of them on shared nodes
.SUBCKT loop3 A B C VNB
XN1 a A b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 b B c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 c C a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS loop3
