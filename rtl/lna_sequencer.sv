// Wake-up sequencer for the LNA. EN powers the amplifier up at once through
// on and bypass, and a two-flop synchroniser then starts a 4-bit counter on the
// gated clock. The bypass is released and ready raised on clock edge
// max(COUNT, 3) after the first edge that samples EN high.
`timescale 1ns / 10ps

module lna_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] count,
    output logic       on,
    output logic       bypass,
    output logic       ready
);

  logic clk_gated;
  logic clear_n;
  logic sync_first;
  logic sync_second;
  logic [3:0] cycles;
  logic done;

  // Clock gate at the pin. It is a kit cell so that synthesis keeps it and
  // nothing else loads CLK, which would toggle while the amplifier is off.
  sg13g2_and2_1 clock_gate (
      .X(clk_gated),
      .A(clk),
      .B(en)
  );

  assign clear_n = en & rst_n;

  // EN synchroniser
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // Bypass counter
  // The synchroniser and done take three edges of their own, so the counter
  // only has to cover the rest and COUNT below 3 behaves as 3.
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      cycles <= 4'd0;
      done   <= 1'b0;
    end else if (sync_second && !done) begin
      cycles <= cycles + 4'd1;
      done   <= ({1'b0, cycles} + 5'd3 >= {1'b0, count});
    end
  end

  // Outputs
  assign on     = clear_n;
  assign bypass = on & ~done;
  assign ready  = done;

endmodule

`ifdef BEHAVIOURAL_CELLS
// Icarus rejects the specify blocks of the kit's own Verilog cell models
// (ifnone with edge-sensitive paths), so simulation builds use this stand-in.
module sg13g2_and2_1 (
    output logic X,
    input  logic A,
    input  logic B
);
  assign X = A & B;
endmodule
`endif
