// Reset of two cascades from power-up: no output bit may stay unknown once reset has passed.

`timescale 1ns / 1ps

module reset_tb;

  localparam realtime CLKR_PERIOD = 500.0;

  logic clkw = 0, clkr = 0;
  logic trig_a = 0, start_a = 0, trig_b = 0, start_b = 0;
  logic checking = 0;

  initial begin
    #3;
    forever #12.5 clkw = ~clkw;
  end
  always #250 clkr = ~clkr;

  // CASCADES
  // Cascade a releases START first, cascade b releases TRIG first.
  logic [40:0] outputs[4];
  logic        end_a, end_b;

  sequencer first_a (
      .clkw, .clkr, .trig(trig_a), .start(start_a),
      .we(outputs[0][40:25]), .csel(outputs[0][24:9]), .rsel(outputs[0][8:5]),
      .endout(end_a), .ptr(outputs[0][3:0])
  );
  sequencer second_a (
      .clkw, .clkr, .trig(trig_a), .start(end_a),
      .we(outputs[1][40:25]), .csel(outputs[1][24:9]), .rsel(outputs[1][8:5]),
      .endout(outputs[1][4]), .ptr(outputs[1][3:0])
  );
  sequencer first_b (
      .clkw, .clkr, .trig(trig_b), .start(start_b),
      .we(outputs[2][40:25]), .csel(outputs[2][24:9]), .rsel(outputs[2][8:5]),
      .endout(end_b), .ptr(outputs[2][3:0])
  );
  sequencer second_b (
      .clkw, .clkr, .trig(trig_b), .start(end_b),
      .we(outputs[3][40:25]), .csel(outputs[3][24:9]), .rsel(outputs[3][8:5]),
      .endout(outputs[3][4]), .ptr(outputs[3][3:0])
  );

  assign outputs[0][4] = end_a;
  assign outputs[2][4] = end_b;

  // UNKNOWN BITS
  logic [40:0] unknown[4];

  initial for (int d = 0; d < 4; d++) unknown[d] = '0;

  always @(negedge clkw) begin
    if (checking)
      for (int d = 0; d < 4; d++)
        for (int b = 0; b < 41; b++)
          if (outputs[d][b] !== 1'b0 && outputs[d][b] !== 1'b1) unknown[d][b] = 1;
  end

  // SEQUENCE
  // Six CLKR periods of TRIG and START reach the second macro; then a record is written and read.
  initial begin
    int count;

    #(CLKR_PERIOD + 40.0);
    {trig_a, start_a, trig_b, start_b} = '1;
    #(6 * CLKR_PERIOD);
    start_a = 0;
    trig_b  = 0;
    #(4 * CLKR_PERIOD);
    trig_a  = 0;
    start_b = 0;
    #(6 * CLKR_PERIOD);
    checking = 1;

    #(4 * CLKR_PERIOD);
    {trig_a, trig_b} = '1;
    #(2 * CLKR_PERIOD);
    {start_a, start_b} = '1;
    #(CLKR_PERIOD);
    {start_a, start_b} = '0;
    #(150 * CLKR_PERIOD);

    count = 0;
    for (int d = 0; d < 4; d++) count += $countones(unknown[d]);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
