module humbias_ctrl (EN,
    HI,
    HI_B,
    PD,
    PD_B,
    RANGE,
    TC,
    TCOMP,
    TC_B);
 input EN;
 output HI;
 output HI_B;
 output PD;
 output PD_B;
 input RANGE;
 output TC;
 input TCOMP;
 output TC_B;

 wire net1;
 wire net2;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_1 ();
 sky130_fd_sc_hd__inv_1 _0_ (.A(EN),
    .Y(PD));
 sky130_fd_sc_hd__buf_1 _1_ (.A(EN),
    .X(PD_B));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(EN),
    .B(RANGE),
    .Y(HI_B));
 sky130_fd_sc_hd__inv_1 _3_ (.A(HI_B),
    .Y(HI));
 sky130_fd_sc_hd__conb_1 _4_ (.HI(net1),
    .LO());
 sky130_fd_sc_hd__nand2_1 _5_ (.A(EN),
    .B(TCOMP),
    .Y(TC_B));
 sky130_fd_sc_hd__inv_1 _6_ (.A(TC_B),
    .Y(TC));
endmodule
