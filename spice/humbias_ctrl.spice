* control decode on sky130_fd_sc_hd cells
.subckt humbias_ctrl VDD VSS EN RANGE PD PD_B HI HI_B

* POWER-DOWN
xpd EN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1
xpd_b EN VSS VSS VDD VDD PD_B sky130_fd_sc_hd__buf_1

* RANGE
* EN low holds HI_B high through the NAND, so both range lines are defined even with RANGE floating.
xhi_b EN RANGE VSS VSS VDD VDD HI_B sky130_fd_sc_hd__nand2_1
xhi HI_B VSS VSS VDD VDD HI sky130_fd_sc_hd__inv_1
.ends
