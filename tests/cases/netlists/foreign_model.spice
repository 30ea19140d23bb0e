* inverter using a model outside the kit's device prefix
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nmos_generic w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
