`timescale 1ns/1ps
// phosc_counter: gated counter of the ring's buffered output FOUT.
//
// Contract (architecture "Logic", design review R1, R8):
// - COUNT is the number of FOUT rising edges at which the synchronised GATE
//   gate_sync[1] is high (as the counting flops see it, just before the
//   edge). The opening edge, the first of them, sets cnt to 1 (R1: it counts
//   one); the last is the edge that drops gate_sync[1]. COUNT equals the
//   number of FOUT rising edges in (t_rise, t_fall] of GATE, the window seen
//   two edges later, so it is floor or ceil of f*T.
// - While GATE is low and no window is open, DONE is high and COUNT and OVF
//   hold the last window's result.
// - A window with no FOUT edge reads COUNT = 0, OVF = 0, and DONE rises at
//   GATE's fall: neither the clear nor DONE waits for FOUT (R8).
// - 16 bits, saturating at 65535. OVF is set when a counted edge finds
//   COUNT at 65535 (more than 65535 edges in the window) and is cleared at
//   the next window's start.
//
// Window start without FOUT: a two-phase handshake.
//   req  flop clocked by GATE's rising edge: req <= ~ack, "a new window".
//   ack  FOUT-domain flop: ack <= req at the opening edge, "the FOUT side
//        has opened it".
//   pending = req ^ ack: a window was started that FOUT has not opened.
//   While pending, COUNT and OVF read 0, and DONE is ~GATE. req is set to
//   ~ack, not toggled, so any number of windows in a row without FOUT stay
//   pending (a toggle would alias back to the stale count every second one).
// Window end: DONE = ~gate & (pending | ~(gate_sync[1] | gate_dly)).
//   With FOUT running, DONE rises at the third FOUT edge after GATE falls,
//   one FOUT period after COUNT's last change. With FOUT held, DONE rises
//   with GATE's fall.
//
// Clock-domain crossings (two clocks: FOUT, and GATE for the flop req):
//   1. gate -> gate_sync[1:0]: two-flop synchroniser in the FOUT domain;
//      only gate_sync[1] and gate_dly feed logic.
//   2. req -> ack: sampled only at the opening edge; req changed at GATE's
//      rise, at least two FOUT periods before (the opening edge is the
//      third that sees GATE high), so it is stable there. No synchroniser;
//      constrain as a max delay of one FOUT period (16 ns at 60 MHz).
//   3. ack -> req: sampled at GATE's rise; ack changes only at an opening
//      edge, two FOUT periods after an edge that saw GATE high, so it is
//      stable at GATE's rise when GATE has been low for at least three FOUT
//      periods. Same max-delay constraint.
//   4. count, ovf, done are combinational from gate, req and FOUT-domain
//      flops: a reader synchronises DONE to its own clock before it reads
//      COUNT, which is then stable.
// Operating conditions: GATE high and GATE low each for at least three FOUT
// periods while FOUT runs; rst_n released with GATE low (every FOUT flop's
// D then equals its reset value, so the release needs no synchroniser).
// If FOUT stops after a window's opening edge and before DONE has risen,
// DONE stays low after GATE falls until either FOUT runs again (DONE rises
// at its third edge; COUNT is the edges in the window, the two edges
// gate_sync needs to see GATE low being the first two after the restart) or
// the next window starts: that window, and every one after it until FOUT has
// run three edges with GATE low, reads COUNT = 0 with DONE rising at GATE's
// fall.

module phosc_counter (
    input  logic        fout,   // ring's buffered output, 1 to 60 MHz: the clock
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
