`timescale 1ns/1ps

module reset_tb;

  localparam int OUTPUT_BITS = 10;

  logic       CLK_REF = 1'b0, RST_N = 1'b0, CAL_START = 1'b0, EN_IN = 1'b0, RNG_IN = 1'b1, LO_DIV = 1'b0;
  logic [4:0] BAND;
  logic       EN, RNG, CAL_DONE, CAL_ERROR, TUNE_HOLD;

  sahwo_bandcal dut (.*);

  always #12.5 CLK_REF = ~CLK_REF;

  // An output bit counts once however often it is seen unknown.
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;

  task automatic sample(input string when);
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {BAND, EN, RNG, CAL_DONE, CAL_ERROR, TUNE_HOLD};
    samples++;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    $display("%-28s BAND %b EN %b RNG %b CAL_DONE %b CAL_ERROR %b TUNE_HOLD %b",
             when, BAND, EN, RNG, CAL_DONE, CAL_ERROR, TUNE_HOLD);
  endtask

  initial begin
    // Reset held, LO_DIV idle as with the VCO off
    #100 sample("reset held, 4 cycles");
    EN_IN = 1'b1; RNG_IN = 1'b0;
    #100 sample("reset held, inputs swapped");

    RST_N = 1'b1;
    #13 sample("reset released");
    repeat (8) @(posedge CLK_REF);
    #1 sample("8 cycles after release");
    EN_IN = 1'b0; RNG_IN = 1'b1;
    repeat (8) @(posedge CLK_REF);
    #1 sample("inputs swapped after release");

    // A second reset after LO_DIV has run
    fork
      repeat (200) #1.333 LO_DIV = ~LO_DIV;
    join
    RST_N = 1'b0;
    #1 sample("second reset, asserted");
    repeat (4) @(posedge CLK_REF);
    RST_N = 1'b1;
    repeat (4) @(posedge CLK_REF);
    #1 sample("second reset, released");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #100000;
    $display("watchdog: simulation stopped at %0t", $realtime);
    $fatal(1, "watchdog");
  end

endmodule
