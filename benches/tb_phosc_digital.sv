`timescale 1ps/1ps

module tb_phosc_digital;

  localparam int MAX_PRINT = 40;
  localparam longint US = 1_000_000;  // ps

  logic        fout  = 1'b0;
  logic        gate  = 1'b0;
  logic        rst_n = 1'b1;  // driven low at 10 ps: the reset needs a falling edge
  logic [15:0] count;
  logic        done;
  logic        ovf;

  logic        tclk = 1'b0;
  logic        tdi = 1'b0;
  logic        tload = 1'b0;
  logic [6:0]  ofs;
  logic [5:0]  gain;
  logic        tdo;

  phosc_digital dut (
      .fout (fout),
      .gate (gate),
      .rst_n(rst_n),
      .tclk (tclk),
      .tdi  (tdi),
      .tload(tload),
      .count(count),
      .done (done),
      .ovf  (ovf),
      .ofs  (ofs),
      .gain (gain),
      .tdo  (tdo)
  );

  int checks = 0;
  int failures = 0;

  // Records made by the monitors for the window under test.
  bit          ref_open = 1'b0;  // high over (t_rise, t_fall]
  bit          after_fall = 1'b0;
  int          ref_edges = 0;  // FOUT rising edges in (t_rise, t_fall]
  int          n_after = 0;  // FOUT rising edges after t_fall
  longint      third_t = -1;  // time of the third of them
  longint      first_after_t = -1;
  int          done_rises = 0;
  int          done_falls = 0;
  longint      done_rise_t = -1;
  longint      done_fall_t = -1;
  int          hold_errs = 0;  // COUNT or OVF changed while DONE high
  logic [15:0] count_at_start;
  logic        ovf_at_start;

  always @(posedge fout) begin
    if (ref_open) ref_edges++;
    if (after_fall) begin
      n_after++;
      if (n_after == 1) first_after_t = $time;
      if (n_after == 3) third_t = $time;
    end
  end

  always @(posedge done)
    if (rst_n) begin
      done_rises++;
      done_rise_t = $time;
    end

  always @(negedge done)
    if (rst_n) begin
      done_falls++;
      done_fall_t = $time;
    end

  always @(count or ovf) if (rst_n && done === 1'b1) hold_errs++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_PRINT) $display("FAIL %s", what);
    end
  endtask

  task automatic wait_until(input longint t);
    if (t > $time) #(t - $time);
  endtask

  // GATE edge moved off a FOUT rising edge (FOUT edges at t0 + k*p).
  function automatic longint off_edge(input longint t, input longint t0, input longint p);
    if (t >= t0 && (t - t0) % p == 0) return t + 1;
    return t;
  endfunction

  // FOUT rising edges at t_start + k*p while before t_stop, each high for h.
  task automatic fout_run(input longint t_start, input longint p, input longint h,
                          input longint t_stop);
    longint te;
    te = t_start;
    while (te < t_stop) begin
      wait_until(te);
      fout = 1'b1;
      wait_until(te + h);
      fout = 1'b0;
      te = te + p;
    end
  endtask

  task automatic gate_pulse(input longint tr, input longint tf);
    wait_until(tr);
    gate = 1'b1;
    ref_open = 1'b1;
    #1;
    count_at_start = count;
    ovf_at_start = ovf;
    wait_until(tf);
    gate = 1'b0;
    ref_open = 1'b0;
    after_fall = 1'b1;
  endtask

  task automatic arm();
    ref_edges = 0;
    n_after = 0;
    after_fall = 1'b0;
    third_t = -1;
    first_after_t = -1;
    done_rises = 0;
    done_falls = 0;
    done_rise_t = -1;
    done_fall_t = -1;
  endtask

  // Checks common to every window that ends with DONE high.
  task automatic judge(input string tag, input longint tr, input longint tf,
                       input int exp_count, input bit exp_ovf, input longint exp_rise_t,
                       input bit exp_fall);
    check(count == exp_count[15:0],
          $sformatf("%s: count %0d, expected %0d", tag, count, exp_count));
    check(ovf == exp_ovf, $sformatf("%s: ovf %0b, expected %0b", tag, ovf, exp_ovf));
    check(done === 1'b1, $sformatf("%s: done %b at the end of the window", tag, done));
    check(done_rises == 1 && done_rise_t == exp_rise_t,
          $sformatf("%s: done rose %0d times, last at %0d ps, expected once at %0d ps",
                    tag, done_rises, done_rise_t, exp_rise_t));
    if (exp_fall)
      check(done_falls == 1 && done_fall_t == tr,
            $sformatf("%s: done fell %0d times, last at %0d ps, expected once at %0d ps",
                      tag, done_falls, done_fall_t, tr));
    else
      check(done_falls == 0,
            $sformatf("%s: done fell %0d times, expected none (already low)", tag, done_falls));
    check(count_at_start == 16'd0 && ovf_at_start == 1'b0,
          $sformatf("%s: count %0d ovf %0b just after GATE rose, expected 0 0",
                    tag, count_at_start, ovf_at_start));
    check(hold_errs == 0,
          $sformatf("%s: count or ovf changed %0d times while done was high", tag, hold_errs));
    hold_errs = 0;
  endtask

  // One window with FOUT running from four periods before GATE's rise to six
  // after its fall. rise_off: GATE's rise after FOUT's fifth edge; t_win: T.
  // Returns 0 for a floor result, 1 for ceil (for the summary).
  task automatic win_run(input longint p, input longint h, input longint rise_off,
                         input longint t_win, input string tag, output bit was_ceil);
    longint t0, tr, tf, t_stop, fl, ce, t_len;
    int exp_count;
    t0 = $time + 1000;
    tr = off_edge(t0 + 4 * p + rise_off, t0, p);
    tf = off_edge(tr + t_win, t0, p);
    t_stop = tf + 6 * p;
    arm();
    fork
      fout_run(t0, p, h, t_stop);
      gate_pulse(tr, tf);
    join
    wait_until(t_stop + p);
    exp_count = (ref_edges > 65535) ? 65535 : ref_edges;
    judge(tag, tr, tf, exp_count, ref_edges > 65535, third_t, 1'b1);
    t_len = tf - tr;
    fl = t_len / p;
    ce = fl + ((t_len % p) != 0);
    if (ref_edges <= 65535)
      check(count == fl || count == ce,
            $sformatf("%s: count %0d outside floor %0d / ceil %0d of T/P", tag, count, fl, ce));
    was_ceil = (count == ce) && (ce != fl);
  endtask

  // One window with FOUT held at `level` from 1 us before GATE's rise to
  // 1 us after its fall: COUNT 0, OVF 0, DONE rises with GATE's fall.
  task automatic win_held(input bit level, input longint t_win, input string tag);
    longint tr, tf;
    wait_until($time + 1000);
    fout = level;
    tr = $time + US;
    tf = tr + t_win;
    arm();
    gate_pulse(tr, tf);
    wait_until(tf + US);
    check(ref_edges == 0, $sformatf("%s: bench made %0d FOUT edges", tag, ref_edges));
    judge(tag, tr, tf, 0, 1'b0, tf, 1'b1);
    fout = 1'b0;
  endtask

  // FOUT held low until a fraction `frac_pct` % into the window, then runs:
  // COUNT is every edge in the window.
  task automatic win_late_start(input longint p, input longint h, input int frac_pct,
                                input longint t_win, input string tag);
    longint t0, tr, tf, t_stop;
    tr = $time + US;
    t0 = tr + t_win * frac_pct / 100;
    tf = off_edge(tr + t_win, t0, p);
    t_stop = tf + 6 * p;
    arm();
    fork
      fout_run(t0, p, h, t_stop);
      gate_pulse(tr, tf);
    join
    wait_until(t_stop + p);
    judge(tag, tr, tf, ref_edges, 1'b0, third_t, 1'b1);
  endtask

  // FOUT runs from before GATE's rise and stops in the middle of the window
  // (gate_sync stays high): DONE must stay low after GATE falls.
  task automatic win_stop_inside(input longint p, input longint h, input longint t_win,
                                 input string tag);
    longint t0, tr, tf;
    t0 = $time + 1000;
    tr = off_edge(t0 + 4 * p + p / 3, t0, p);
    tf = tr + t_win;
    arm();
    fork
      fout_run(t0, p, h, tr + t_win / 2);
      gate_pulse(tr, tf);
    join
    wait_until(tf + 10 * US);
    check(done === 1'b0, $sformatf("%s: done %b 10 us after GATE fell with FOUT stopped", tag,
                                   done));
    check(done_falls == 1 && done_fall_t == tr && done_rises == 0,
          $sformatf("%s: done fell %0d and rose %0d times", tag, done_falls, done_rises));
  endtask


  // trim register: reference model and bench side
  localparam logic [12:0] RESET_WORD = {6'd42, 7'd64};
  localparam longint TCLK_PERIOD = 100_000;  // ps, 10 MHz

  logic [12:0] model_shift;  // the word in the shift register
  logic [12:0] model_codes;  // the word driving ofs and gain
  int          code_changes = 0;

  always @(negedge rst_n) begin
    model_shift = RESET_WORD;
    model_codes = RESET_WORD;
  end

  // every change of the codes is checked, whatever the bench is doing
  always @(ofs or gain) begin
    code_changes++;
    check({gain, ofs} === model_codes,
          $sformatf("codes changed to ofs %0d gain %0d, model ofs %0d gain %0d", ofs, gain,
                    model_codes[6:0], model_codes[12:7]));
  end

  // one tclk period from a falling edge: tdi and tload set, tdo read just before the rising edge,
  // the model stepped at it
  task automatic tclk_cycle(input bit d, input bit load, output bit out);
    tdi   = d;
    tload = load;
    #(TCLK_PERIOD / 2 - 1);
    out = tdo;
    check(tdo === model_shift[0], $sformatf("tdo %b before a rising edge, model %b", tdo,
                                            model_shift[0]));
    #1;
    tclk = 1'b1;
    if (load) model_codes = model_shift;
    else      model_shift = {d, model_shift[12:1]};
    #(TCLK_PERIOD / 2);
    tclk = 1'b0;
  endtask

  // n bits shifted in from bits[0] up, the bits read on tdo returned
  task automatic shift_bits(input logic [31:0] bits, input int n, output logic [31:0] out);
    bit b;
    out = '0;
    for (int i = 0; i < n; i++) begin
      tclk_cycle(bits[i], 1'b0, b);
      out[i] = b;
    end
  endtask

  task automatic load(input int edges);
    bit b;
    for (int i = 0; i < edges; i++) tclk_cycle(i[0], 1'b1, b);
    tload = 1'b0;
    tdi   = 1'b0;
  endtask

  // codes written as the user does: ofs[0] first, gain[5] last, then a load. The 13 bits read
  // back while shifting are the codes in use before
  task automatic write_codes(input int ofs_code, input int gain_code, input string tag);
    logic [31:0] word, out;
    logic [6:0]  ofs_before;
    logic [5:0]  gain_before;
    ofs_before  = ofs;
    gain_before = gain;
    word = {19'd0, gain_code[5:0], ofs_code[6:0]};
    shift_bits(word, 13, out);
    check(out[6:0] === ofs_before && out[12:7] === gain_before,
          $sformatf("%s: read back ofs %0d gain %0d, codes in use were %0d %0d", tag, out[6:0],
                    out[12:7], ofs_before, gain_before));
    check(ofs === ofs_before && gain === gain_before,
          $sformatf("%s: codes ofs %0d gain %0d after the shift, before the load, expected %0d %0d",
                    tag, ofs, gain, ofs_before, gain_before));
    load(1);
    check(ofs === ofs_code[6:0] && gain === gain_code[5:0],
          $sformatf("%s: codes ofs %0d gain %0d after the load, expected %0d %0d", tag, ofs,
                    gain, ofs_code, gain_code));
  endtask

  // codes as a 13-bit word, the offset in its low 7 bits
  task automatic write_word(input logic [12:0] word, input string tag);
    write_codes(word[6:0], word[12:7], tag);
  endtask

  // Sweep: one FOUT period, 48 GATE phases, window T = t_base plus a
  // fraction of P that also steps, so both floor and ceil results occur.
  task automatic sweep(input longint p, input longint h, input longint t_base, input int n_ph,
                       input string name);
    int n_ceil;
    int fails_before;
    bit c;
    n_ceil = 0;
    fails_before = failures;
    for (int i = 0; i < n_ph; i++) begin
      win_run(p, h, (p * i) / n_ph, t_base + (p * ((i * 29) % n_ph)) / n_ph + 7,
              $sformatf("%s phase %0d/%0d T %0d ps", name, i, n_ph,
                        t_base + (p * ((i * 29) % n_ph)) / n_ph + 7), c);
      n_ceil += c;
    end
    $display("%s: P %0d ps, T %0d ps, windows %0d, ceil %0d, floor %0d, failed checks %0d",
             name, p, t_base, n_ph, n_ceil, n_ph - n_ceil, failures - fails_before);
  endtask

  longint periods[10] = '{1_000_000, 200_000, 50_000, 21_277, 16_667,
                          729_927, 303_031, 72_993, 30_031, 17_001};
  longint highs[10] = '{500_000, 100_000, 25_000, 10_638, 8_333,
                        218_978, 151_515, 51_095, 15_015, 6_800};
  string names[10] = '{"1 MHz", "5 MHz", "20 MHz", "47 MHz", "60 MHz",
                       "1.37 MHz 30 %", "3.3 MHz", "13.7 MHz 70 %", "33.3 MHz", "58.8 MHz 40 %"};

  initial begin
    bit c;
    longint p60, tr, tf;
    p60 = 16_667;

    // Reset: DONE high, COUNT and OVF 0, with FOUT held and with FOUT running.
    #(10);
    rst_n = 1'b0;
    #(90);
    check(done === 1'b1 && count === 16'd0 && ovf === 1'b0,
          $sformatf("reset: done %b count %0d ovf %b", done, count, ovf));
    check(ofs === 7'd64 && gain === 6'd42 && tdo === 1'b0,
          $sformatf("reset: ofs %0d gain %0d tdo %b, expected 64 42 0", ofs, gain, tdo));
    fout_run($time + 1000, 50_000, 25_000, $time + US);
    rst_n = 1'b1;
    #(1000);
    fout_run($time + 1000, 50_000, 25_000, $time + US);
    check(done === 1'b1 && count === 16'd0 && ovf === 1'b0,
          $sformatf("after reset: done %b count %0d ovf %b", done, count, ovf));

    // A window with no FOUT edge straight after reset, then two in a row.
    win_held(1'b0, 20 * US, "held low after reset");
    win_held(1'b0, 20 * US, "held low, second in a row");
    win_held(1'b1, 20 * US, "held high, third in a row");

    // Period and phase sweep, 20 us windows.
    for (int k = 0; k < 10; k++) sweep(periods[k], highs[k], 20 * US, 48, names[k]);

    // Shortest windows of the contract: about three FOUT periods.
    for (int k = 0; k < 10; k++) sweep(periods[k], highs[k], 3 * periods[k], 8,
                                       {names[k], " short"});

    // 1 ms windows (the trimmed read-out: 5,000 to 15,000 counts).
    sweep(200_000, 100_000, 1000 * US, 4, "5 MHz 1 ms");
    sweep(72_993, 51_095, 1000 * US, 4, "13.7 MHz 70 % 1 ms");

    // Held windows between running ones, after a count.
    win_held(1'b1, 20 * US, "held high after counts");
    win_held(1'b0, 20 * US, "held low after counts");

    // Saturation: exactly 65535 edges (no OVF), 65536 (OVF), 1.2 ms at 60 MHz.
    win_run(p60, 8_333, p60 / 2, 65535 * p60, "65535 edges at 60 MHz", c);
    win_run(p60, 8_333, p60 / 2, 65536 * p60, "65536 edges at 60 MHz", c);
    win_run(p60, 8_333, p60 / 3, 1200 * US, "1.2 ms at 60 MHz", c);
    // OVF cleared at the next window's start: a running window, then a
    // saturated one followed by a window with FOUT held.
    win_run(p60, 8_333, p60 / 5, 20 * US, "20 us at 60 MHz after saturation", c);
    win_run(p60, 8_333, p60 / 3, 1200 * US, "1.2 ms at 60 MHz, second", c);
    win_held(1'b0, 20 * US, "held low after saturation");

    // FOUT starts inside the window (ring starting late).
    win_late_start(50_000, 25_000, 30, 20 * US, "20 MHz starting 30 % into the window");
    win_late_start(1_000_000, 500_000, 90, 20 * US, "1 MHz starting 90 % into the window");

    // FOUT stops inside the window: DONE stays low; the next windows with
    // FOUT held read 0 with DONE at GATE's fall (twice: no aliasing); FOUT
    // restarting inside a window still reads 0; then a normal window.
    win_stop_inside(50_000, 25_000, 20 * US, "20 MHz stopping inside");
    begin : held_after_stop
      wait_until($time + 1000);
      tr = $time + US;
      tf = tr + 20 * US;
      arm();
      gate_pulse(tr, tf);
      wait_until(tf + US);
      judge("held low after a stop inside", tr, tf, 0, 1'b0, tf, 1'b0);
    end
    win_held(1'b0, 20 * US, "held low, second after a stop inside");
    begin : restart_inside
      longint t0;
      tr = $time + US;
      t0 = tr + 5 * US;
      tf = off_edge(tr + 20 * US, t0, 50_000);
      arm();
      fork
        fout_run(t0, 50_000, 25_000, tf + 6 * 50_000);
        gate_pulse(tr, tf);
      join
      wait_until(tf + 7 * 50_000);
      check(ref_edges > 0, "FOUT restarting inside: bench made no edge");
      judge("FOUT restarting inside a window after a stop", tr, tf, 0, 1'b0, tf, 1'b1);
    end
    win_run(50_000, 25_000, 12_345, 20 * US, "20 MHz after the restart", c);

    // FOUT stops inside, then runs again with GATE low: DONE rises at its
    // third edge and COUNT is the edges in the window (the synchroniser's two
    // closing edges are the first two after the restart).
    begin : resume_low
      int edges_in_window;
      longint t1;
      win_stop_inside(50_000, 25_000, 20 * US, "20 MHz stopping inside, second");
      edges_in_window = ref_edges;
      t1 = $time + 1000;
      n_after = 0;
      third_t = -1;
      done_rises = 0;
      fout_run(t1, 50_000, 25_000, t1 + 10 * 50_000);
      check(done === 1'b1 && done_rises == 1 && done_rise_t == t1 + 2 * 50_000,
            $sformatf("resume with GATE low: done %b rose %0d times at %0d ps, expected %0d ps",
                      done, done_rises, done_rise_t, t1 + 2 * 50_000));
      check(count == edges_in_window,
            $sformatf("resume with GATE low: count %0d, expected %0d", count,
                      edges_in_window));
      check(hold_errs == 0,
            $sformatf("resume with GATE low: count or ovf changed %0d times while done was high",
                      hold_errs));
    end
    win_run(21_277, 10_638, 5_000, 20 * US, "47 MHz after the resume", c);

    // Reset inside a running window: COUNT, OVF 0 at once; released with GATE
    // low, the next window is normal.
    begin : reset_inside
      longint t0;
      t0 = $time + 1000;
      tr = off_edge(t0 + 4 * 50_000 + 7_000, t0, 50_000);
      fork
        fout_run(t0, 50_000, 25_000, tr + 30 * US);
        begin
          wait_until(tr);
          gate = 1'b1;
          wait_until(tr + 10 * US);
          rst_n = 1'b0;
          #1;
          check(count === 16'd0 && ovf === 1'b0 && done === 1'b0,
                $sformatf("reset inside a window: count %0d ovf %b done %b", count, ovf, done));
          wait_until(tr + 20 * US);
          gate = 1'b0;
          #1;
          check(done === 1'b1 && count === 16'd0,
                $sformatf("reset, GATE low: done %b count %0d", done, count));
          wait_until(tr + 25 * US);
          rst_n = 1'b1;
        end
      join
      check(hold_errs == 0,
            $sformatf("reset inside a window: count or ovf changed %0d times while done was high",
                      hold_errs));
    end
    win_run(50_000, 25_000, 33_333, 20 * US, "20 MHz after reset", c);

    // trim register, from the codes the counter's reset left
    begin : trim_register
      logic [31:0] out;
      logic [15:0] lfsr;
      int          changes;

      // read-back of the reset codes, then zeros loaded
      check(ofs === 7'd64 && gain === 6'd42,
            $sformatf("trim: ofs %0d gain %0d before the first shift", ofs, gain));
      write_codes(0, 0, "zeros after reset");

      // ends of both ranges and each field alone
      write_codes(127, 63, "ones");
      write_codes(1, 0, "ofs 1");
      write_codes(0, 1, "gain 1");
      write_codes(64, 0, "ofs 64");
      write_codes(0, 32, "gain 32");
      write_codes(127, 0, "ofs 127");
      write_codes(0, 63, "gain 63");
      write_codes(64, 42, "reset codes loaded");
      for (int i = 0; i < 13; i++) write_word(13'd1 << i, $sformatf("walking one %0d", i));
      for (int i = 0; i < 13; i++) write_word(~(13'd1 << i), $sformatf("walking zero %0d", i));
      write_word(13'h1555, "0x1555");
      write_word(13'h0aaa, "0x0aaa");
      lfsr = 16'hace1;
      for (int i = 0; i < 32; i++) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        write_word(lfsr[12:0], $sformatf("pattern %0d", i));
      end
      write_codes(23, 51, "before tload held");

      // tload held for five edges with tdi toggling: the codes load once, the shift register
      // holds, so the read-back is still the word loaded
      shift_bits(32'h0000_0b35, 13, out);
      changes = code_changes;
      load(5);
      check(ofs === 7'h35 && gain === 6'h16 && code_changes == changes + 1,
            $sformatf("tload held: ofs %0d gain %0d, codes changed %0d times", ofs, gain,
                      code_changes - changes));
      write_codes(99, 7, "after tload held");

      // tload pulsed between rising edges does nothing
      shift_bits(32'h0000_1fff, 13, out);
      changes = code_changes;
      #(TCLK_PERIOD / 4);
      tload = 1'b1;
      #(TCLK_PERIOD / 4);
      tload = 1'b0;
      #(TCLK_PERIOD);
      check(ofs === 7'd99 && gain === 6'd7 && code_changes == changes,
            $sformatf("tload without a tclk edge: ofs %0d gain %0d", ofs, gain));
      load(1);
      check(ofs === 7'd127 && gain === 6'd63,
            $sformatf("load after a tload pulse: ofs %0d gain %0d", ofs, gain));

      // short and long writes before a load, expected words worked by hand
      shift_bits(32'h0000_0015, 5, out);
      check(out[4:0] === 5'h1f, $sformatf("five bits out %05b, expected 11111", out[4:0]));
      load(1);
      check({gain, ofs} === 13'h15ff,
            $sformatf("five bits shifted: ofs %0d gain %0d, expected 127 43", ofs, gain));
      shift_bits(32'h000a_5c3b, 20, out);
      check(out[19:0] === 20'h775ff,
            $sformatf("twenty bits: out 0x%05h, expected 0x775ff", out[19:0]));
      load(1);
      check({gain, ofs} === 13'h14b8,
            $sformatf("twenty bits shifted: ofs %0d gain %0d, expected 56 41", ofs, gain));

      // shifting and loading while the counter counts: neither disturbs the other (each side is
      // checked by its own model)
      fork
        win_run(50_000, 25_000, 17_000, 20 * US, "20 MHz with the trim register shifting", c);
        begin
          for (int i = 0; i < 10; i++) write_codes(10 * i + 3, 6 * i + 1, "while counting");
        end
      join
      write_codes(77, 33, "before a reset");

      // reset in the middle of a shift: the reset codes at once, without tclk; tclk running
      // during the reset, with tdi and tload high, moves nothing
      shift_bits(32'h0000_003f, 6, out);
      #(TCLK_PERIOD / 4);
      rst_n = 1'b0;
      #1;
      check(ofs === 7'd64 && gain === 6'd42 && tdo === 1'b0,
            $sformatf("reset in a shift: ofs %0d gain %0d tdo %b", ofs, gain, tdo));
      tdi   = 1'b1;
      tload = 1'b1;
      repeat (3) begin
        #(TCLK_PERIOD / 2);
        tclk = 1'b1;
        #(TCLK_PERIOD / 2);
        tclk = 1'b0;
      end
      tdi   = 1'b0;
      tload = 1'b0;
      check(ofs === 7'd64 && gain === 6'd42 && tdo === 1'b0,
            $sformatf("tclk during the reset: ofs %0d gain %0d tdo %b", ofs, gain, tdo));
      #(TCLK_PERIOD);
      rst_n = 1'b1;
      #(TCLK_PERIOD / 2);
      write_codes(5, 60, "after a reset in a shift");
      check(done === 1'b1 && count === 16'd0 && ovf === 1'b0,
            $sformatf("counter after the trim's reset: done %b count %0d ovf %b", done, count,
                      ovf));
      check(hold_errs == 0,
            $sformatf("count or ovf changed %0d times while done was high", hold_errs));
      $display("trim register: codes changed %0d times", code_changes);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
