// Reset test of tilvox_trim: every output known under RST_N with all other inputs unknown.
`timescale 1ns / 1ps
module tilvox_trim_reset_tb;

  localparam real CLK_PERIOD = 100_000.0;  // ns, 10 kHz
  localparam int  STILL_SAMPLES = 20;
  localparam int  CLOCKED_CYCLES = 20;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       trim_start = 1'bx;
  logic       trim_load = 1'bx;
  logic [5:0] trim_in = 6'bx;
  logic       dout = 1'bx;
  wire  [5:0] code;
  wire        hold;
  wire        fast;
  wire        trim_done;

  tilvox_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .trim_start(trim_start),
      .trim_load (trim_load),
      .trim_in   (trim_in),
      .dout      (dout),
      .code      (code),
      .hold      (hold),
      .fast      (fast),
      .trim_done (trim_done)
  );

  int unknown_outputs = 0;
  int samples = 0;

  // Each port with an x or z bit counts once a sample. Icarus 13 gives
  // $isunknown of a concatenation as 1, so the reduction XOR is used.
  task automatic sample(string phase);
    int previous;
    previous = unknown_outputs;
    samples++;
    if ((^code) === 1'bx) unknown_outputs++;
    if ((^hold) === 1'bx) unknown_outputs++;
    if ((^fast) === 1'bx) unknown_outputs++;
    if ((^trim_done) === 1'bx) unknown_outputs++;
    if (unknown_outputs != previous && unknown_outputs <= 40)
      $display("UNKNOWN %s at %0t: code %b hold %b fast %b trim_done %b",
               phase, $realtime, code, hold, fast, trim_done);
  endtask

  initial begin
    // INPUTS UNKNOWN, RESET ASSERTED
    #1000;
    rst_n = 1'b0;
    #1;
    sample("at RST_N low");
    repeat (STILL_SAMPLES) begin
      #(CLK_PERIOD / 4);
      sample("CLK unknown");
    end

    // CLOCK RUNNING UNDER RESET
    // Only CLK becomes known; the other inputs stay unknown.
    clk = 1'b0;
    repeat (CLOCKED_CYCLES) begin
      #(CLK_PERIOD / 2 - 1) clk = 1'b1;
      #1 sample("after a rising CLK edge");
      #(CLK_PERIOD / 2 - 1) clk = 1'b0;
      #1 sample("after a falling CLK edge");
    end

    // CLOCK BACK TO UNKNOWN
    #(CLK_PERIOD / 4) clk = 1'bx;
    repeat (STILL_SAMPLES) begin
      #(CLK_PERIOD / 4);
      sample("CLK unknown again");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
