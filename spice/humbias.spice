* humbias top level
.subckt humbias VDD VSS EN RANGE IOUT0 IOUT1 IOUT2 IOUT3
xctrl VDD VSS EN RANGE PD PD_B HI HI_B humbias_ctrl
xarray VDD VSS G1 VBP VBC PD PD_B HI HI_B IOUT0 IOUT1 IOUT2 IOUT3 humbias_array
xstartup VDD VSS G1 VBP VBC PD PD_B humbias_startup
.ends
