// Self-checking bench for the wake-up sequencer
`timescale 1ns / 100fs

module lna_sequencer_tb;

  localparam real PERIOD = 4.0;
  localparam int PRINT_LIMIT = 40;

  // Outputs are compared 0.5 ps after every event. Stimulus only moves on whole
  // picoseconds, so a comparison never shares a time step with an input change.
  localparam real SETTLE = 0.0005;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic [3:0] count;
  wire on, bypass, ready;

  lna_sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .count(count),
      .on(on),
      .bypass(bypass),
      .ready(ready)
  );

  // Clock
  bit clock_running = 1'b1;

  initial forever begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  // Failure log
  string case_name = "power-up";
  bit checking = 1'b0;
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.4f ns, %s: %s", $realtime, case_name, message);
    if (failures == PRINT_LIMIT) $display("later failures are counted but not printed");
  endtask

  // Reference model
  // Every rising edge of CLK & EN counts while EN and RST_N are high, with one
  // exception. An edge at the very instant of the release (EN rising while CLK is
  // high, or CLK rising together with the last of EN and RST_N) races the release
  // of the clears in the RTL, so we accept READY one edge early there, or not,
  // and nothing else. A release even 1 ps ahead of a CLK edge is caught in
  // zero-delay RTL, so a recovery-time miss is left to the gate-level supply bench.
  realtime release_time = -1.0;
  int sure_edges = 0;
  bit racing_edge = 1'b0;
  bit ready_early = 1'b0;
  bit ready_late = 1'b0;
  wire gated_clock = clk & en;

  function automatic int needed_edges();
    return count < 4'd3 ? 3 : int'(count);
  endfunction

  task automatic clear_reference();
    sure_edges  = 0;
    racing_edge = 1'b0;
    ready_early = 1'b0;
    ready_late  = 1'b0;
  endtask

  always @(posedge gated_clock) begin
    if (en === 1'b1 && rst_n === 1'b1) begin
      if ($realtime == release_time) racing_edge = 1'b1;
      else sure_edges++;
      if (sure_edges + racing_edge >= needed_edges()) ready_early = 1'b1;
      if (sure_edges >= needed_edges()) ready_late = 1'b1;
    end
  end

  // Input drivers
  // The release time is taken before the input moves, so that the reference
  // sees it on a gated edge in the same time step.
  task automatic drive_enable(input logic value);
    if (value && en !== 1'b1 && rst_n === 1'b1) release_time = $realtime;
    if (!value) clear_reference();
    en = value;
  endtask

  task automatic drive_reset(input logic value);
    if (value && rst_n !== 1'b1 && en === 1'b1) release_time = $realtime;
    if (!value) clear_reference();
    rst_n = value;
  endtask

  task automatic wait_ps(input int delay);
    #(delay * 0.001);
  endtask

  // Moves to a given offset after the next rising CLK edge
  task automatic align(input int offset);
    @(posedge clk);
    wait_ps(offset);
  endtask

  // Output checks
  task automatic check_outputs();
    logic expected_on;
    logic expected_ready;

    if (!checking) return;
    expected_on = en & rst_n;
    if (on !== expected_on) fail($sformatf("on is %b, expected %b", on, expected_on));

    if (expected_on !== 1'b1) begin
      expected_ready = 1'b0;
      if (ready !== 1'b0) fail($sformatf("ready is %b while EN or RST_N is low", ready));
    end else if (ready === ready_late || ready === ready_early) begin
      expected_ready = ready;
    end else begin
      expected_ready = ready_late;
      fail($sformatf("ready is %b, expected %b", ready, ready_late));
    end

    if (bypass !== (expected_on & ~expected_ready))
      fail($sformatf("bypass is %b with on %b and ready %b", bypass, expected_on, expected_ready));
  endtask

  always @(clk, en, rst_n, count, on, bypass, ready) begin
    #(SETTLE);
    check_outputs();
  end

  // Keeps comparing while the clock is stopped and nothing else moves. The
  // 0.3 ps offset keeps it off the event checks.
  initial begin
    #(0.0003);
    forever begin
      check_outputs();
      #1.0;
    end
  end

  // READY timing
  realtime ready_rise_time = -1.0;
  realtime first_rise_time = -1.0;
  int racing_caught = 0;
  int racing_missed = 0;

  always @(posedge ready) ready_rise_time = $realtime;

  always @(posedge clk)
    if ($realtime > release_time && first_rise_time <= release_time) first_rise_time = $realtime;

  // Waits out the longest wake-up after a release and checks that READY rose
  // on the Nth rising CLK edge after the release, or one edge earlier when the
  // release itself made a racing edge that was caught.
  task automatic expect_ready();
    int needed;
    realtime late;

    needed = needed_edges();
    #((needed + 2) * PERIOD);
    if (ready_rise_time < release_time) begin
      fail("READY did not rise");
      return;
    end

    late = first_rise_time + (needed - 1) * PERIOD;
    if (racing_edge && close(ready_rise_time, late - PERIOD)) racing_caught++;
    else if (close(ready_rise_time, late)) racing_missed += racing_edge;
    else if (racing_edge)
      fail($sformatf("READY rose at %0.4f ns, expected %0.4f ns or one period earlier",
                     ready_rise_time, late));
    else fail($sformatf("READY rose at %0.4f ns, expected %0.4f ns", ready_rise_time, late));
  endtask

  function automatic bit close(input realtime first, input realtime second);
    return first - second < 1e-6 && second - first < 1e-6;
  endfunction

  task automatic wake_up(input string name, input int offset, input int hold_periods);
    case_name = name;
    align(offset);
    drive_enable(1'b1);
    expect_ready();
    #(hold_periods * PERIOD);
    drive_enable(1'b0);
    #(2 * PERIOD);
  endtask

  // Offsets in ps from a CLK edge, within 50 ps on either side
  int edge_offsets[13] = '{0, 1, -1, 5, -5, 10, -10, 25, -25, 49, -49, 50, -50};
  int glitch_widths[6] = '{1, 10, 100, 1000, 2000, 3999};
  int glitch_starts[4] = '{3000, 3990, 0, 1990};
  int seed = 4099;
  int random_offset;

  initial begin
    // Power-up
    #1.0;
    rst_n = 1'b0;
    en = 1'b0;
    count = 4'd3;
    checking = 1'b1;
    #(2 * PERIOD);
    drive_reset(1'b1);
    #(2 * PERIOD);

    // Every COUNT
    for (int value = 0; value < 16; value++) begin
      count = value[3:0];
      wake_up($sformatf("COUNT %0d, EN in the low phase", value), 3000, 3);
      wake_up($sformatf("COUNT %0d, EN in the high phase", value), 700, 3);
    end

    // EN near CLK edges
    count = 4'd3;
    foreach (edge_offsets[i]) begin
      wake_up($sformatf("EN %0d ps from a rising edge", edge_offsets[i]),
              (edge_offsets[i] + 4000) % 4000, 2);
      wake_up($sformatf("EN %0d ps from a falling edge", edge_offsets[i]),
              2000 + edge_offsets[i], 2);
    end

    // Random phases and counts
    for (int i = 0; i < 48; i++) begin
      random_offset = {$random(seed)} % 4000;
      count = $random(seed);
      wake_up($sformatf("random phase %0d, EN at %0d ps, COUNT %0d", i, random_offset, count),
              random_offset, 1);
    end

    // EN falls mid-count
    count = 4'd6;
    case_name = "EN low for 1 ns after two edges";
    align(3000);
    drive_enable(1'b1);
    #(2 * PERIOD);
    drive_enable(1'b0);
    #1.0;
    drive_enable(1'b1);
    expect_ready();
    #PERIOD;
    drive_enable(1'b0);
    #(2 * PERIOD);

    case_name = "EN low for 2 ps across an edge";
    align(3000);
    drive_enable(1'b1);
    #(3 * PERIOD);
    wait_ps(999);
    drive_enable(1'b0);
    wait_ps(2);
    drive_enable(1'b1);
    expect_ready();
    drive_enable(1'b0);
    #(2 * PERIOD);

    // EN falls just before READY. EN rose 1 ns ahead of the first edge, so the
    // edge that raises READY is N - 1 periods and 1 ns later.
    count = 4'd5;
    foreach (edge_offsets[i]) begin
      if (edge_offsets[i] > 0) continue;
      case_name = $sformatf("EN falls %0d ps before the READY edge", -edge_offsets[i]);
      align(3000);
      drive_enable(1'b1);
      wait_ps(17000 + edge_offsets[i]);
      drive_enable(1'b0);
      wait_ps(500);
      drive_enable(1'b1);
      expect_ready();
      drive_enable(1'b0);
      #(2 * PERIOD);
    end

    case_name = "EN falls 10 ps after READY";
    align(3000);
    drive_enable(1'b1);
    #(4 * PERIOD + 1.0);
    wait_ps(10);
    if (ready !== 1'b1) fail("READY not high 10 ps after its edge");
    drive_enable(1'b0);
    #(3 * PERIOD);

    // RST_N low mid-count
    count = 4'd6;
    foreach (edge_offsets[i]) begin
      case_name = $sformatf("RST_N low mid-count, released %0d ps from a rising edge", edge_offsets[i]);
      align(3000);
      drive_enable(1'b1);
      #(2 * PERIOD);
      drive_reset(1'b0);
      align((edge_offsets[i] + 4000) % 4000);
      drive_reset(1'b1);
      expect_ready();
      drive_enable(1'b0);
      #(2 * PERIOD);
    end

    case_name = "RST_N low for 2 ps across an edge";
    align(3000);
    drive_enable(1'b1);
    #(2 * PERIOD);
    wait_ps(999);
    drive_reset(1'b0);
    wait_ps(2);
    drive_reset(1'b1);
    expect_ready();
    drive_enable(1'b0);
    #(2 * PERIOD);

    case_name = "RST_N low while READY is high";
    align(3000);
    drive_enable(1'b1);
    expect_ready();
    drive_reset(1'b0);
    #(2 * PERIOD);
    drive_enable(1'b0);
    #PERIOD;
    drive_reset(1'b1);
    #PERIOD;

    // EN glitches
    count = 4'd3;
    foreach (glitch_starts[i]) begin
      foreach (glitch_widths[j]) begin
        case_name = $sformatf("EN glitch of %0d ps at %0d ps", glitch_widths[j], glitch_starts[i]);
        align(glitch_starts[i]);
        drive_enable(1'b1);
        wait_ps(glitch_widths[j]);
        drive_enable(1'b0);
        wait_ps(200);
        drive_enable(1'b1);
        expect_ready();
        drive_enable(1'b0);
        #(2 * PERIOD);
      end
    end

    case_name = "burst of EN glitches across edges";
    for (int i = 0; i < 8; i++) begin
      align(3900);
      drive_enable(1'b1);
      wait_ps(2000);
      drive_enable(1'b0);
    end
    wait_ps(300);
    drive_enable(1'b1);
    expect_ready();
    drive_enable(1'b0);
    #(2 * PERIOD);

    // CLK stopped after READY
    case_name = "CLK stopped low after READY";
    align(3000);
    drive_enable(1'b1);
    expect_ready();
    @(negedge clk);
    clock_running = 1'b0;
    #(100 * PERIOD);
    clock_running = 1'b1;
    #(4 * PERIOD);
    drive_enable(1'b0);
    #(2 * PERIOD);

    case_name = "CLK stopped high after READY";
    align(3000);
    drive_enable(1'b1);
    expect_ready();
    @(posedge clk);
    clock_running = 1'b0;
    #(100 * PERIOD);

    // A release while CLK is held high makes a racing edge, then the count
    // resumes with the clock.
    case_name = "EN cycled while CLK is stopped high";
    drive_enable(1'b0);
    #(10 * PERIOD);
    drive_enable(1'b1);
    #(10 * PERIOD);
    clock_running = 1'b1;
    #(5 * PERIOD);
    if (ready !== 1'b1) fail("READY did not rise once the clock ran again");
    drive_enable(1'b0);
    #(2 * PERIOD);

    // COUNT changed while READY is high. COUNT is read only while counting, so
    // READY holds until EN or RST_N falls, and the next wake-up takes the new value.
    count = 4'd3;
    case_name = "COUNT changed while READY is high";
    align(3000);
    drive_enable(1'b1);
    expect_ready();
    count = 4'd15;
    #(3 * PERIOD);
    align(0);
    count = 4'd0;
    #(3 * PERIOD);
    count = 4'd8;
    #(3 * PERIOD);
    if (ready !== 1'b1) fail("READY fell after COUNT changed");
    drive_enable(1'b0);
    #(2 * PERIOD);
    wake_up("wake-up after COUNT changed to 8", 3000, 2);

    checking = 1'b0;
    $display("racing first edges: %0d caught, %0d missed", racing_caught, racing_missed);
    $display("failures = %0d", failures);
    $finish;
  end

  // Simulated-time limit
  initial begin
    #100000.0;
    $display("bench did not finish within 100 us of simulated time");
    $fatal(1);
  end

endmodule
