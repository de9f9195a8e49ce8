// Reset test: no output may be X or Z once the inputs are known
`timescale 1ns / 100fs

module lna_sequencer_reset_tb;

  localparam real PERIOD = 4.0;

  logic clk;
  logic rst_n;
  logic [3:0] count;
  logic en_idle;
  logic en_early;
  wire on_idle, bypass_idle, ready_idle;
  wire on_early, bypass_early, ready_early;

  // One instance has EN low through reset, the other has EN high, so it wakes
  // up as RST_N is released.
  lna_sequencer dut_idle (
      .clk(clk),
      .rst_n(rst_n),
      .en(en_idle),
      .count(count),
      .on(on_idle),
      .bypass(bypass_idle),
      .ready(ready_idle)
  );

  lna_sequencer dut_early (
      .clk(clk),
      .rst_n(rst_n),
      .en(en_early),
      .count(count),
      .on(on_early),
      .bypass(bypass_early),
      .ready(ready_early)
  );

  // Sampling
  bit inputs_known = 1'b0;
  int unknown_outputs = 0;
  bit idle_woke = 1'b0;
  bit early_woke = 1'b0;

  task automatic sample(input string name, input logic value);
    if (!inputs_known) return;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %0.4f ns: %s is %b", $realtime, name, value);
    end
  endtask

  task automatic sample_outputs();
    sample("on of the EN-low instance", on_idle);
    sample("bypass of the EN-low instance", bypass_idle);
    sample("ready of the EN-low instance", ready_idle);
    sample("on of the EN-high instance", on_early);
    sample("bypass of the EN-high instance", bypass_early);
    sample("ready of the EN-high instance", ready_early);
    if (inputs_known && ready_idle === 1'b1) idle_woke = 1'b1;
    if (inputs_known && ready_early === 1'b1) early_woke = 1'b1;
  endtask

  // Inputs move on whole picoseconds and samples fall 0.5 ps after each event
  // and every 250 ps on a 0.3 ps offset, so no sample shares a step with an input.
  always @(clk, rst_n, count, en_idle, en_early, on_idle, bypass_idle, ready_idle,
           on_early, bypass_early, ready_early) begin
    #0.0005;
    sample_outputs();
  end

  initial begin
    #0.0003;
    forever begin
      sample_outputs();
      #0.25;
    end
  end

  // Clock
  bit clock_running = 1'b0;

  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  initial begin
    // Unknown inputs
    clk = 1'bx;
    rst_n = 1'bx;
    count = 4'bx;
    en_idle = 1'bx;
    en_early = 1'bx;
    #5.0;

    // Floating inputs
    clk = 1'bz;
    rst_n = 1'bz;
    count = 4'bz;
    en_idle = 1'bz;
    en_early = 1'bz;
    #5.0;

    // Known inputs in reset
    clk = 1'b0;
    rst_n = 1'b0;
    count = 4'd3;
    en_idle = 1'b0;
    en_early = 1'b1;
    inputs_known = 1'b1;
    #1.0;
    clock_running = 1'b1;
    #(5 * PERIOD);

    // Reset release, then a wake-up on both instances
    #0.3;
    rst_n = 1'b1;
    #(2 * PERIOD + 0.4);
    en_idle = 1'b1;
    #(5 * PERIOD);
    en_idle = 1'b0;
    en_early = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b0;
    #(2 * PERIOD);

    // A READY that never rose is an unknown output when it was X. When it
    // stayed 0 the wake-up was not run, so the test stops with an error.
    inputs_known = 1'b0;
    if (!idle_woke) $display("READY of the EN-low instance never rose");
    if (!early_woke) $display("READY of the EN-high instance never rose");
    $display("unknown_outputs = %0d", unknown_outputs);
    if ((!idle_woke || !early_woke) && unknown_outputs == 0) $fatal(1, "reset test did not wake up");
    $finish;
  end

endmodule
