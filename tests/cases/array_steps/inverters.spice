* Stand-ins for the kit's inverter cells in the array_steps bench tests (ports A VGND VNB VPB VPWR Y).
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = v(A, VGND) < 0.9 ? v(VPWR, VGND) : 0
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
by Y VGND v = v(A, VGND) < 0.9 ? v(VPWR, VGND) : 0
.ends
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
by Y VGND v = v(A, VGND) < 0.9 ? v(VPWR, VGND) : 0
.ends
