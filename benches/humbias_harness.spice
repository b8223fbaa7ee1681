* bench harness around the humbias top level
* KLU solves the extracted array's matrix in two thirds of the default solver's time (design notes).
.option klu
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice
.include ../spice/humbias.spice

* SUPPLY AND PINS
* Each bench drives the nodes supply, ensrc and rangesrc.
rsupply supply VDD 1
ren ensrc EN 10k
rrange rangesrc RANGE 10k

xdut VDD 0 EN RANGE IOUT0 IOUT1 IOUT2 IOUT3 humbias

* RECEIVER LOADS
vsense0 IOUT0 out0 0
vsense1 IOUT1 out1 0
vsense2 IOUT2 out2 0
vsense3 IOUT3 out3 0
xload0 out0 0 humbias_load
xload1 out1 0 humbias_load
xload2 out2 0 humbias_load
xload3 out3 0 humbias_load
