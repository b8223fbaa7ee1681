* humbias_array: core and mirror, drawn as one common-centroid unit array

.subckt humbias_array VDD VSS G1 VBP VBC PD PD_B
xcore G1 VBP D3 PD VSS humbias_core
xmirror VDD VSS G1 D3 VBP VBC PD PD_B humbias_mirror
.ends
