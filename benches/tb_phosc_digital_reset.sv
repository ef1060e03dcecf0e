`timescale 1ps/1ps

module tb_phosc_digital_reset;

  localparam int BLOCKS = 32;  // every held level of fout, gate, tclk, tdi, tload
  localparam int BITS = 32;  // output bits of one block

  logic                    rst_n = 1'b1;  // driven low at 10 ps: the reset needs a falling edge
  logic [BLOCKS*BITS-1:0]  outputs;

  for (genvar i = 0; i < BLOCKS; i++) begin : held
    localparam logic [4:0] LEVELS = 5'(i);
    logic [15:0] count;
    logic        done;
    logic        ovf;
    logic [6:0]  ofs;
    logic [5:0]  gain;
    logic        tdo;

    phosc_digital dut (
        .fout (LEVELS[0]),
        .gate (LEVELS[1]),
        .rst_n(rst_n),
        .tclk (LEVELS[2]),
        .tdi  (LEVELS[3]),
        .tload(LEVELS[4]),
        .count(count),
        .done (done),
        .ovf  (ovf),
        .ofs  (ofs),
        .gain (gain),
        .tdo  (tdo)
    );

    assign outputs[i*BITS+:BITS] = {tdo, gain, ofs, ovf, done, count};
  end

  int checks = 0;

  function automatic int unknown_bits();
    int n;
    n = 0;
    for (int k = 0; k < BLOCKS * BITS; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) n++;
    return n;
  endfunction

  function automatic string port_name(input int bit_index);
    if (bit_index < 16) return $sformatf("count[%0d]", bit_index);
    if (bit_index == 16) return "done";
    if (bit_index == 17) return "ovf";
    if (bit_index < 25) return $sformatf("ofs[%0d]", bit_index - 18);
    if (bit_index < 31) return $sformatf("gain[%0d]", bit_index - 25);
    return "tdo";
  endfunction

  // unknown bits before the reset show that the test can see one; those while
  // it is held and after its release make the figure
  initial begin
    int at_start, while_low, after_release, index, printed;
    #5;
    at_start = unknown_bits();
    #5;
    rst_n = 1'b0;
    #1000;
    while_low = unknown_bits();
    checks += BLOCKS * BITS;
    rst_n = 1'b1;
    #1_000_000;
    after_release = unknown_bits();
    checks += BLOCKS * BITS;
    printed = 0;
    for (int k = 0; k < BLOCKS * BITS && printed < 40; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        printed++;
        index = k / BITS;
        $display("FAIL after reset: %s is %b with fout gate tclk tdi tload held at %b%b%b%b%b",
                 port_name(k % BITS), outputs[k], index[0], index[1], index[2], index[3],
                 index[4]);
      end
    $display("unknown_before_reset = %0d", at_start);
    $display("reset_checks = %0d", checks);
    $display("unknown_after_reset = %0d", while_low + after_release);
    $finish;
  end

endmodule
