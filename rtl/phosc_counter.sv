`timescale 1ns/1ps
// phosc_counter: gated counter of the ring's buffered output FOUT.
// A window with no FOUT edge reads 0 and raises DONE at GATE's fall; the
// window handshake and the crossings are described in docs/notes/counter.md.

module phosc_counter (
    input  logic        fout,   // ring's buffered output, 1 to 60 MHz once running: the clock
    input  logic        gate,   // window, asynchronous to fout
    input  logic        rst_n,  // asynchronous reset, active low
    output logic [15:0] count,  // FOUT edges in the last window, saturating
    output logic        done,   // high: no window open, count and ovf valid
    output logic        ovf     // more than 65535 edges in the last window
);

  logic [1:0]  gate_sync;  // two-flop synchroniser; gate_sync[1] is the synchronised GATE
  logic        gate_dly;   // gate_sync[1] one FOUT period later: DONE waits one period after the last count
  logic        req;        // GATE domain: window requested
  logic        ack;        // FOUT domain: window opened
  logic [15:0] cnt;        // FOUT domain: edges counted
  logic        cnt_ovf;    // FOUT domain: a counted edge found cnt at 65535
  logic        opening;    // first FOUT edge that sees gate_sync[1] high
  logic        pending;    // a window was requested that FOUT has not opened

  // GATE domain: one flop, clocked by GATE's rising edge.
  always_ff @(posedge gate or negedge rst_n) begin
    if (!rst_n) req <= 1'b0;
    else        req <= ~ack;
  end

  // FOUT domain: synchroniser and its one-period delay.
  always_ff @(posedge fout or negedge rst_n) begin
    if (!rst_n) begin
      gate_sync <= 2'b00;
      gate_dly  <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_dly  <= gate_sync[1];
    end
  end

  always_comb opening = gate_sync[1] & ~gate_dly;

  // FOUT domain: the counter. One at the opening edge, then one more at every
  // edge that sees gate_sync[1] high, saturating at 65535.
  always_ff @(posedge fout or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= 16'd0;
      cnt_ovf <= 1'b0;
      ack     <= 1'b0;
    end else if (opening) begin
      cnt     <= 16'd1;
      cnt_ovf <= 1'b0;
      ack     <= req;
    end else if (gate_sync[1]) begin
      if (cnt == 16'hffff) cnt_ovf <= 1'b1;
      else                 cnt     <= cnt + 16'd1;
    end
  end

  // Outputs: no FOUT edge is needed for the clear (pending) or for DONE.
  always_comb begin
    pending = req ^ ack;
    count   = pending ? 16'd0 : cnt;
    ovf     = ~pending & cnt_ovf;
    done    = ~gate & (pending | ~(gate_sync[1] | gate_dly));
  end

endmodule
