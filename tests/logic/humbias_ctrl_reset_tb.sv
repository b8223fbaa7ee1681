// Reset test of humbias_ctrl: EN low with RANGE unknown, then floating.
`timescale 1ns / 1ps

module humbias_ctrl_reset_tb;

  logic en = 1'b0;
  logic range_sel = 1'bx;
  logic pd, pd_b, hi, hi_b;
  int   unknown_outputs = 0;

  humbias_ctrl dut (
    .EN(en),
    .RANGE(range_sel),
    .PD(pd),
    .PD_B(pd_b),
    .HI(hi),
    .HI_B(hi_b)
  );

  task automatic count_unknown(input string state);
    logic [3:0] outputs;
    outputs = {pd, pd_b, hi, hi_b};
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("UNKNOWN %s: PD PD_B HI HI_B = %b", state, outputs);
      end
    end
  endtask

  // WATCHDOG
  initial begin
    #100000;
    $fatal(1, "humbias_ctrl_reset_tb did not finish");
  end

  initial begin
    #10;
    count_unknown("EN low, RANGE x");

    range_sel = 1'bz;
    #10;
    count_unknown("EN low, RANGE z");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
