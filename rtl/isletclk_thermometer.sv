// Thermometer decoder, D ones from the bottom

module isletclk_thermometer (
  input  logic [6:0]  code,
  output logic [63:0] th
);

  always_comb begin
    for (int i = 0; i < 64; i++)
      th[i] = (code > 7'(i));
  end

endmodule
