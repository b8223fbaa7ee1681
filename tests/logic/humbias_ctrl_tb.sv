// Self-checking testbench of humbias_ctrl against a reference model.
`timescale 1ns / 1ps

module humbias_ctrl_tb;

  logic en;
  logic range_sel;
  logic pd, pd_b, hi, hi_b;
  int   failures = 0;
  int   checks = 0;

  humbias_ctrl dut (
    .EN(en),
    .RANGE(range_sel),
    .PD(pd),
    .PD_B(pd_b),
    .HI(hi),
    .HI_B(hi_b)
  );

  // REFERENCE MODEL
  // Returns {PD, PD_B, HI, HI_B}. Any RANGE other than 1 counts as low range,
  // and a disabled block ignores RANGE altogether.
  function automatic logic [3:0] expected(input logic enable, input logic range_in);
    if (enable !== 1'b1)
      return 4'b1001;
    else if (range_in === 1'b1)
      return 4'b0110;
    else
      return 4'b0101;
  endfunction

  task automatic check(input string step);
    logic [3:0] want;
    logic [3:0] got;
    want = expected(en, range_sel);
    got  = {pd, pd_b, hi, hi_b};
    checks++;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      if (got[bit_index] !== want[bit_index]) begin
        failures++;
        $display("FAIL %s: EN=%b RANGE=%b got PD PD_B HI HI_B = %b, want %b",
                 step, en, range_sel, got, want);
      end
    end
  endtask

  task automatic apply(input logic enable, input logic range_in, input string step);
    en = enable;
    range_sel = range_in;
    #10;
    check(step);
  endtask

  // WATCHDOG
  initial begin
    #100000;
    $fatal(1, "humbias_ctrl_tb did not finish");
  end

  initial begin
    // EVERY INPUT COMBINATION
    for (int code = 0; code < 4; code++)
      apply(code[1], code[0], "truth table");

    // DISABLED WITH RANGE UNDRIVEN
    apply(1'b0, 1'bx, "disabled, RANGE unknown");
    apply(1'b0, 1'bz, "disabled, RANGE floating");

    // POWER-UP, DISABLE AND RE-ENABLE AT EACH RANGE
    // EN rises with the supply, falls and rises again with RANGE held, as in the
    // function and start-up benches.
    for (int range_code = 0; range_code < 2; range_code++) begin
      apply(1'b0, range_code[0], "before power-up");
      apply(1'b1, range_code[0], "power-up");
      apply(1'b0, range_code[0], "disable");
      apply(1'b1, range_code[0], "re-enable");
    end

    // RANGE CHANGE WHILE ENABLED
    apply(1'b1, 1'b0, "enabled, low range");
    apply(1'b1, 1'b1, "enabled, low to high range");
    apply(1'b1, 1'b0, "enabled, high to low range");

    // RANGE CHANGE WHILE DISABLED
    apply(1'b0, 1'b0, "disabled, low range");
    apply(1'b0, 1'b1, "disabled, low to high range");
    apply(1'b1, 1'b1, "enabled after a change while disabled");
    apply(1'b0, 1'b1, "disabled, high range");
    apply(1'b0, 1'b0, "disabled, high to low range");
    apply(1'b1, 1'b0, "enabled after a change while disabled");

    if (checks != 23) begin
      $display("FAIL expected 23 checks, made %0d", checks);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
