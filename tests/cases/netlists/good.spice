* A well-formed inverter pair written by us: comments, blank lines,
* continuation lines, upper-case keywords and assorted number forms.

.SUBCKT buf2 A VGND VNB VPB
+ VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=0.15
* a comment between devices
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=150000U

X3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0e6u l=1.5e5u
.ends buf2
