// Reset test of humbias_ctrl: EN low with RANGE and TCOMP in every state.
`timescale 1ns / 1ps

module humbias_ctrl_reset_tb;

  logic en = 1'b0;
  logic range_sel = 1'bx;
  logic tcomp = 1'bx;
  logic pd, pd_b, hi, hi_b, tc, tc_b;
  int   unknown_outputs = 0;
  int   states = 0;

  humbias_ctrl dut (
    .EN(en),
    .RANGE(range_sel),
    .TCOMP(tcomp),
    .PD(pd),
    .PD_B(pd_b),
    .HI(hi),
    .HI_B(hi_b),
    .TC(tc),
    .TC_B(tc_b)
  );

  task automatic count_unknown();
    logic [5:0] outputs;
    outputs = {pd, pd_b, hi, hi_b, tc, tc_b};
    states++;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("UNKNOWN EN low, RANGE %b, TCOMP %b: PD PD_B HI HI_B TC TC_B = %b",
                 range_sel, tcomp, outputs);
      end
    end
  endtask

  // WATCHDOG
  initial begin
    #100000;
    $fatal(1, "humbias_ctrl_reset_tb did not finish");
  end

  initial begin
    logic [3:0] levels;
    levels = 4'bxz01;

    // The first state is the one at time zero, both pins unknown.
    for (int range_index = 0; range_index < 4; range_index++)
      for (int tcomp_index = 0; tcomp_index < 4; tcomp_index++) begin
        range_sel = levels[3 - range_index];
        tcomp = levels[3 - tcomp_index];
        #10;
        count_unknown();
      end

    if (states != 16) begin
      $display("UNKNOWN expected 16 states, checked %0d", states);
      unknown_outputs++;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
