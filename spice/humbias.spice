* humbias top level
.subckt humbias VDD VSS EN RANGE TCOMP IOUT0 IOUT1 IOUT2 IOUT3
xctrl VDD VSS EN RANGE TCOMP PD PD_B HI HI_B TC TC_B humbias_ctrl
xarray VDD VSS G1 VBP VBO VBC D3 PD PD_B HI HI_B IOUT0 IOUT1 IOUT2 IOUT3 humbias_array
xstartup VDD VSS G1 VBP VBC PD PD_B S humbias_startup
xtcomp VDD VSS VBP VBC D3 S TC TC_B VBO humbias_tcomp
.ends
