// Duty trim decoder

`timescale 1ns / 1ps

module mpclk_trimdec (
  input  logic [47:0] trim,
  output logic [79:0] trim_n
);

  // Seven thermometer cells of 8 units from code[5:3], three binary units from code[2:0], all active low
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      for (int j = 1; j <= 7; j++) trim_n[10*k + 2 + j] = !(trim[6*k + 3 +: 3] >= 3'(j));
      for (int i = 0; i < 3; i++) trim_n[10*k + i] = !trim[6*k + i];
    end
  end

endmodule
