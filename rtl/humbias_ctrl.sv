// Power-down, range and compensation decode of the three static pins of humbias.
module humbias_ctrl (
  input  logic EN,
  input  logic RANGE,
  input  logic TCOMP,
  output logic PD,
  output logic PD_B,
  output logic HI,
  output logic HI_B,
  output logic TC,
  output logic TC_B
);

  // POWER-DOWN
  assign PD   = ~EN;
  assign PD_B = EN;

  // RANGE
  // EN is the controlling input of the AND, so a floating or unknown RANGE
  // cannot reach HI or HI_B while the block is powered down.
  assign HI   = EN & RANGE;
  assign HI_B = ~(EN & RANGE);

  // TEMPERATURE COMPENSATION
  // EN controls this AND too, for the same reason.
  assign TC   = EN & TCOMP;
  assign TC_B = ~(EN & TCOMP);

endmodule
