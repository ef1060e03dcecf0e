`timescale 1ns/1ps

module phosc_digital (
    input  logic        fout,
    input  logic        gate,
    input  logic        rst_n,
    input  logic        tclk,
    input  logic        tdi,
    input  logic        tload,
    output logic [15:0] count,
    output logic        done,
    output logic        ovf,
    output logic [6:0]  ofs,
    output logic [5:0]  gain,
    output logic        tdo
);

  phosc_counter counter (
      .fout (fout),
      .gate (gate),
      .rst_n(rst_n),
      .count(count),
      .done (done),
      .ovf  (ovf)
  );

  phosc_trim trim (
      .tclk (tclk),
      .tdi  (tdi),
      .tload(tload),
      .rst_n(rst_n),
      .ofs  (ofs),
      .gain (gain),
      .tdo  (tdo)
  );

endmodule
