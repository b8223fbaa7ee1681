humbias_array low-range output current, started from its gate lines
.include humbias_load.spice

* SUPPLY AND CONTROL LINES
* Enabled at low range, as the control decodes EN = 1 and RANGE = 0.
vsupply VDD 0 {vdd}
rpd PD 0 10k
rpd_b VDD PD_B 10k
rhi HI 0 10k
rhi_b VDD HI_B 10k

* The output bank's gate line VBO is tied to VBP, as the compensation cell joins them with TCOMP = 0.
xdut VDD 0 G1 VBP VBP VBC D3 PD PD_B HI HI_B IOUT0 IOUT1 IOUT2 IOUT3 humbias_array

* START
* No start-up cell here: the operating point is taken with both gate lines a little beyond their final
* values at every corner (VG1 0.37 to 0.49 V, VSG 1.00 to 1.13 V), so the loop settles from above.
.ic v(G1)=0.5 v(VBP)={vdd-1.15}

* RECEIVER LOADS
vsense0 IOUT0 out0 0
vsense1 IOUT1 out1 0
vsense2 IOUT2 out2 0
vsense3 IOUT3 out3 0
xload0 out0 0 humbias_load
xload1 out1 0 humbias_load
xload2 out2 0 humbias_load
xload3 out3 0 humbias_load

.tran 1u 500u

* OUTPUT CURRENTS
.meas tran iout0_na avg par('i(vsense0)*1e9') from=400u to=500u
.meas tran iout1_na avg par('i(vsense1)*1e9') from=400u to=500u
.meas tran iout2_na avg par('i(vsense2)*1e9') from=400u to=500u
.meas tran iout3_na avg par('i(vsense3)*1e9') from=400u to=500u
.meas tran iout_na param='iout0_na'
.meas tran iout_na param='iout1_na'
.meas tran iout_na param='iout2_na'
.meas tran iout_na param='iout3_na'
.meas tran vg1_v avg v(G1) from=400u to=500u
.meas tran vbp_v avg v(VBP) from=400u to=500u
.end
