* an inverter cell as the kit's library writes it
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2e+06u l=150000u
.ends
