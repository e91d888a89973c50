// Reset test of the DWA logic from an unknown power-up state, for Icarus.
`timescale 1ns / 1ps

module dwa_reset_tb;

  localparam real HALF_PERIOD = 31.25;  // 16 MHz
  localparam real SETTLE = 1.0;         // sample distance from a clock edge

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] therm = 7'bxxxxxxx;
  logic [2:0] dout;
  logic [6:0] sel1;
  logic [6:0] sel2;

  int unknowns = 0;
  int start_unknowns = -1;
  int samples = 0;
  int pattern_errors = 0;
  bit armed = 1'b0;
  bit reset_edge = 1'b0;      // the coming falling edge sees reset
  logic [2:0] reset_code;     // the code that edge must give
  int seed = 7;

  dwa_core dut (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .dout  (dout),
    .sel1  (sel1),
    .sel2  (sel2)
  );

  always #(HALF_PERIOD) clk = ~clk;

  function automatic int unknown_bits(logic [16:0] word);
    int count = 0;
    for (int i = 0; i < 17; i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic logic [6:0] lowest(logic [2:0] code);
    return 7'(7'h7f >> (3'd7 - code));
  endfunction

  task automatic sample();
    if (armed) begin
      unknowns += unknown_bits({dout, sel1, sel2});
      samples++;
    end
  endtask

  // SAMPLING
  // Every output is sampled after both edges and again just before the falling edge, where the
  // DAC units register sel. Counting starts after the first falling edge that sees reset. While
  // reset is held, sel must show the code 3 or 4 that dout takes on the coming edge, from unit 0,
  // starting at 3 unless dout is 3, and the pointer must be cleared by that edge.
  always @(posedge clk) begin
    #(SETTLE);
    sample();

    #(HALF_PERIOD - 2.0 * SETTLE);
    reset_edge = rst_n === 1'b0;
    if (reset_edge) begin
      if (start_unknowns < 0)
        start_unknowns = unknown_bits({dout, sel1, sel2});
      reset_code = (dout === 3'd3) ? 3'd4 : 3'd3;
      if (sel1 !== lowest(reset_code) || sel2 !== lowest(reset_code))
        pattern_errors++;
    end
    sample();
  end

  always @(negedge clk) begin
    #(SETTLE);
    if (reset_edge) begin
      armed = 1'b1;
      if (dout !== reset_code || dut.ptr !== 3'd0)
        pattern_errors++;
    end
    sample();
  end

  // STIMULUS
  // Inputs change at the rising edge, half a period away from the active falling edge.
  task automatic cycles(int count, bit reset, logic [6:0] pattern, bit draw);
    repeat (count) begin
      rst_n = !reset;
      therm = draw ? 7'($random(seed)) : pattern;
      @(posedge clk);
    end
  endtask

  initial begin
    @(posedge clk);
    cycles(2, 1'b1, 7'bxxxxxxx, 1'b0);
    cycles(1, 1'b1, 7'b0000111, 1'b0);
    cycles(1, 1'b1, 7'b0001111, 1'b0);

    for (int code = 0; code <= 7; code++)
      cycles(3, 1'b0, 7'(7'h7f >> (7 - code)), 1'b0);
    cycles(200, 1'b0, 7'd0, 1'b1);

    // Reset in mid-run, after code 3 and with therm unknown on its first edge
    cycles(1, 1'b0, 7'b0000111, 1'b0);
    cycles(1, 1'b1, 7'bxxxxxxx, 1'b0);
    cycles(2, 1'b1, 7'b1010101, 1'b0);
    cycles(50, 1'b0, 7'd0, 1'b1);

    $display("start_unknowns = %0d", start_unknowns);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_pattern_errors = %0d", pattern_errors);
    $finish;
  end

endmodule
