// Self-checking testbench of humbias_ctrl against a reference model.
`timescale 1ns / 1ps

module humbias_ctrl_tb;

  logic en;
  logic range_sel;
  logic tcomp;
  logic pd, pd_b, hi, hi_b, tc, tc_b;
  int   failures = 0;
  int   checks = 0;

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

  // REFERENCE MODEL
  // Returns {PD, PD_B, HI, HI_B, TC, TC_B}. Any RANGE or TCOMP other than 1
  // counts as 0, and a disabled block ignores both altogether.
  function automatic logic [5:0] expected(input logic enable, input logic range_in,
                                          input logic tcomp_in);
    if (enable !== 1'b1)
      return 6'b100101;
    return {2'b01, (range_in === 1'b1) ? 2'b10 : 2'b01, (tcomp_in === 1'b1) ? 2'b10 : 2'b01};
  endfunction

  task automatic check(input string step);
    logic [5:0] want;
    logic [5:0] got;
    want = expected(en, range_sel, tcomp);
    got  = {pd, pd_b, hi, hi_b, tc, tc_b};
    checks++;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      if (got[bit_index] !== want[bit_index]) begin
        failures++;
        $display("FAIL %s: EN=%b RANGE=%b TCOMP=%b got PD PD_B HI HI_B TC TC_B = %b, want %b",
                 step, en, range_sel, tcomp, got, want);
      end
    end
  endtask

  task automatic apply(input logic enable, input logic range_in, input logic tcomp_in,
                       input string step);
    en = enable;
    range_sel = range_in;
    tcomp = tcomp_in;
    #10;
    check(step);
  endtask

  // WATCHDOG
  initial begin
    #100000;
    $fatal(1, "humbias_ctrl_tb did not finish");
  end

  initial begin
    logic [3:0] undriven;
    undriven = 4'bxz01;

    // EVERY INPUT COMBINATION
    for (int code = 0; code < 8; code++)
      apply(code[2], code[1], code[0], "truth table");

    // DISABLED WITH RANGE OR TCOMP UNDRIVEN
    for (int range_index = 0; range_index < 4; range_index++)
      for (int tcomp_index = 0; tcomp_index < 4; tcomp_index++)
        if (range_index < 2 || tcomp_index < 2)
          apply(1'b0, undriven[3 - range_index], undriven[3 - tcomp_index], "disabled, pin undriven");

    // POWER-UP, DISABLE AND RE-ENABLE IN EACH STATE
    // EN rises with the supply, falls and rises again with RANGE and TCOMP held,
    // as in the function and start-up benches.
    for (int code = 0; code < 4; code++) begin
      apply(1'b0, code[1], code[0], "before power-up");
      apply(1'b1, code[1], code[0], "power-up");
      apply(1'b0, code[1], code[0], "disable");
      apply(1'b1, code[1], code[0], "re-enable");
    end

    // RANGE CHANGE WHILE ENABLED
    for (int tcomp_code = 0; tcomp_code < 2; tcomp_code++) begin
      apply(1'b1, 1'b0, tcomp_code[0], "enabled, low range");
      apply(1'b1, 1'b1, tcomp_code[0], "enabled, low to high range");
      apply(1'b1, 1'b0, tcomp_code[0], "enabled, high to low range");
    end

    // TCOMP CHANGE WHILE ENABLED
    for (int range_code = 0; range_code < 2; range_code++) begin
      apply(1'b1, range_code[0], 1'b0, "enabled, TCOMP low");
      apply(1'b1, range_code[0], 1'b1, "enabled, TCOMP low to high");
      apply(1'b1, range_code[0], 1'b0, "enabled, TCOMP high to low");
    end

    // RANGE AND TCOMP CHANGE WHILE DISABLED
    apply(1'b0, 1'b0, 1'b0, "disabled, low range, TCOMP low");
    apply(1'b0, 1'b1, 1'b0, "disabled, low to high range");
    apply(1'b1, 1'b1, 1'b0, "enabled after a change while disabled");
    apply(1'b0, 1'b1, 1'b0, "disabled, high range");
    apply(1'b0, 1'b1, 1'b1, "disabled, TCOMP low to high");
    apply(1'b1, 1'b1, 1'b1, "enabled after a change while disabled");
    apply(1'b0, 1'b1, 1'b1, "disabled, high range, TCOMP high");
    apply(1'b0, 1'b0, 1'b0, "disabled, both pins high to low");
    apply(1'b1, 1'b0, 1'b0, "enabled after a change while disabled");

    if (checks != 57) begin
      $display("FAIL expected 57 checks, made %0d", checks);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
