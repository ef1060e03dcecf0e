`timescale 1ns/1ps

module phosc_trim (
    input  logic       tclk,   // tester's shift clock, 10 MHz at most
    input  logic       tdi,    // sampled at tclk's rising edge
    input  logic       tload,  // high at a rising edge: load the codes, hold the shift
    input  logic       rst_n,  // asynchronous reset, active low
    output logic [6:0] ofs,    // offset code to offset_dac
    output logic [5:0] gain,   // gain code to gain_dac
    output logic       tdo     // shift register's bit 0, the next bit out
);

  localparam logic [12:0] RESET_WORD = {6'd42, 7'd64};

  logic [12:0] shift;
  logic [12:0] shadow;

  // shift right: the first bit in is bit 0 after 13 edges
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n)      shift <= RESET_WORD;
    else if (!tload) shift <= {tdi, shift[12:1]};
  end

  // codes change only at a load, never while shifting
  always_ff @(posedge tclk or negedge rst_n) begin
    if (!rst_n)     shadow <= RESET_WORD;
    else if (tload) shadow <= shift;
  end

  always_comb begin
    ofs  = shadow[6:0];
    gain = shadow[12:7];
    tdo  = shift[0];
  end

endmodule
