// Data-weighted averaging pointer and thermometer select for the two feedback DACs.

module dwa_core (
  input  logic       clk,     // DAC phase ckd
  input  logic       rst_n,
  input  logic [6:0] therm,   // SR latch outputs
  output logic [2:0] dout,    // code, the count of ones in therm
  output logic [6:0] sel1,    // DAC1 units, rotated
  output logic [6:0] sel2     // DAC2 units, thermometer order
);

  logic [2:0] ptr;
  logic       upper;          // the next reset code is 4

  // CODE AND NEXT STATE
  logic [2:0] code;
  logic [6:0] thermometer;
  logic [6:0] rotated;
  logic [3:0] sum;
  logic [2:0] ptr_next;

  always_comb begin
    code = 3'd0;
    for (int i = 0; i < 7; i++)
      code = code + {2'd0, therm[i]};
  end

  assign thermometer = 7'h7f >> (3'd7 - code);
  assign rotated     = (thermometer << ptr) | (thermometer >> (3'd7 - ptr));
  assign sum         = {1'b0, ptr} + {1'b0, code};
  assign ptr_next    = (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

  // SELECTS
  // The DAC units register sel on the same falling edge as dout, so sel is left
  // combinational here. While reset is held it carries the code that dout takes on
  // that edge, and an unknown upper takes the else branch, so sel is known from the
  // first reset cycle on.
  always_comb begin
    if (!rst_n) begin
      if (upper) begin
        sel1 = 7'b0001111;
        sel2 = 7'b0001111;
      end else begin
        sel1 = 7'b0000111;
        sel2 = 7'b0000111;
      end
    end else begin
      sel1 = rotated;
      sel2 = thermometer;
    end
  end

  // REGISTERS
  // Reset alternates codes 3 and 4, so the DAC average stays at zero while it is held.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      ptr <= 3'd0;
      if (upper) begin
        dout  <= 3'd4;
        upper <= 1'b0;
      end else begin
        dout  <= 3'd3;
        upper <= 1'b1;
      end
    end else begin
      ptr   <= ptr_next;
      dout  <= code;
      upper <= code == 3'd3;
    end
  end

endmodule
