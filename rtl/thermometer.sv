// Thermometer decoder for the DAC's 16-LSB unit segments.
`timescale 1ps / 1ps

module thermometer (
    input  logic [4:0]  segment,
    output logic [30:0] lines    // line k high when segment > k
);

  always_comb
    for (int k = 0; k < 31; k++)
      lines[k] = segment > 5'(k);

endmodule
