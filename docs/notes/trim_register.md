# phosc_trim and phosc_digital: design notes

Blocks: `rtl/phosc_trim.sv`, `rtl/phosc_digital.sv`. Benches: `benches/logic.sh` (the
self-checking bench `benches/tb_phosc_digital.sv` and the reset test
`benches/tb_phosc_digital_reset.sv`), `flow/run.sh` (the flow's notes are in `flow.md`).

## Trim register

The trim register is a 13-bit shift register with a shadow register behind it. The shadow
register drives the offset and gain codes of the analog macro. Both registers are reset to the
reset codes (offset 64, gain 42), so an untrimmed die runs at those codes and a read-back right
after reset returns them. The shadow register is built from flip-flops, not latches, so the codes
change only at a rising edge of tclk and static timing covers it with the tclk clock alone.

| port | direction | function |
|---|---|---|
| tclk | in | shift clock from the tester, 10 MHz at most; everything happens at its rising edge |
| tdi | in | serial data, sampled at tclk's rising edge while tload is low |
| tload | in | high at a rising edge: the shift register's word is copied to the codes, and the shift register holds |
| rst_n | in | asynchronous reset, active low: both registers take the reset word at once, without tclk |
| ofs[6:0] | out | offset code to offset_dac |
| gain[5:0] | out | gain code to gain_dac |
| tdo | out | bit 0 of the shift register, the next bit out |

### Register map

The word is 13 bits, least significant bit first on tdi and on tdo.

| word bits | field | reset value | shifted in |
|---|---|---|---|
| 6:0 | ofs[6:0] | 64 | first: ofs[0] at the first edge |
| 12:7 | gain[5:0] | 42 | last: gain[5] at the thirteenth edge |

The reset word is 0x1540.

### Write and read-back

A write is 13 tclk cycles with tload low, each shifting one bit of the new word in from tdi,
followed by one cycle with tload high. The codes do not change while the word is shifted; they
change once, at the rising edge where tload is high. The tester changes tdi, tload and rst_n
after tclk's falling edge, and they must be stable 30 ns before the next rising edge (the SDC's
input delay of 20 ns after the falling edge, at 10 MHz).

tdo shows bit 0 of the shift register and changes after each rising edge. Because a load leaves
the shift register holding the loaded word, the 13 bits that leave on tdo while the next word is
shifted in are the codes in use, in the same order as they were written. After a reset they are
the reset codes. This read-back holds only if no bits were shifted since the last load or reset.

tload held high for several edges loads the same word at each edge and keeps the shift register
still, so tdi is ignored and the read-back is unchanged. tload raised and lowered between two
rising edges does nothing. A write of fewer or more than 13 bits loads the last 13 bits shifted,
together with the older bits still in the register.

rst_n is released with tclk low, at least 30 ns before tclk's next rising edge. The counter
needs gate low at the release (`counter.md`).

## phosc_digital

The top holds phosc_counter and phosc_trim side by side. They share rst_n and nothing else.

| port | direction | to or from |
|---|---|---|
| fout | in | the buffer's output FOUT, counter clock, 1 to 60 MHz once running (the datasheet's Operating conditions give the fast power-up) |
| gate | in | the count window, asynchronous to fout |
| rst_n | in | reset of both blocks, active low |
| tclk, tdi, tload | in | the trim register's serial port |
| count[15:0], done, ovf | out | the counter's result (`counter.md`) |
| ofs[6:0], gain[5:0] | out | the codes to phosc_analog's O[6:0] and G[5:0] |
| tdo | out | the trim register's read-back |

The analog decks still run phosc_counter alone by d_cosim (`make rtl`).

## Self-checking bench

`benches/tb_phosc_digital.sv` drives phosc_digital. Its counter part is the counter's bench
(`counter.md`, "RTL bench"), now run through the top. The trim part checks the register against a
reference model held in the bench: the model's shift word and code word are stepped by the bench
at each rising edge it makes, reset at each fall of rst_n, and compared with the outputs.

| check | where |
|---|---|
| every change of ofs or gain equals the model's code word | a monitor, for the whole run, counter part included |
| tdo equals the model's bit 0 before each rising edge | every tclk cycle |
| reset codes 64 and 42 and tdo 0 at reset | the first reset |
| read-back of the codes in use, codes unchanged after the shift, new codes after the load | each write: zeros after reset, both range ends, each field alone, walking one and walking zero over 13 bits, 0x1555, 0x0aaa, 32 words from a 16-bit LFSR |
| tload held for five edges with tdi toggling: one change of the codes, the shift register held | one write |
| tload pulsed between rising edges: no change | one write |
| a 5-bit and a 20-bit write, then a load: the bits out and the codes | the model's expected words, worked by hand |
| ten writes while the counter counts a 20 us window at 20 MHz | both models at once |
| reset in the middle of a write with tclk running, tdi and tload high: reset codes at once, nothing moves, read-back of the reset codes after release | one case |

It prints `FAIL` lines for the first 40 failed checks, then `checks = N` and `failures = N`.
Run `signoff sim signoff/phosc.toml logic --out build/logic_sim/run`: `checks = 6288`,
`failures = 0`.

Copies of the register with one fault each were run through the bench (files in /tmp, not kept):
most significant bit first (705 failed checks), shifting during a load (520), a transparent
shadow register (1110), gain reset to 43 (8), tdo from bit 12 (558), fields swapped (256), shift
register reset to 0 (10), synchronous reset (17), tload inverted (1280). The counter's planted
fault `counter_opening_zero`, applied to a copy of `rtl/` and `benches/` and run with
`bash benches/logic.sh` there, gives `failures = 872` of 6288 checks.

## Reset test

`benches/tb_phosc_digital_reset.sv` holds 32 copies of phosc_digital, one for each level of fout,
gate, tclk, tdi and tload, each input held at its level for the whole test. rst_n is asserted at
10 ps and released at about 1 ns, with no clock edge anywhere. The 32 output bits of every copy
are read while the reset is held and 1 us after its release; each bit that is X or Z counts. The
bench also counts the unknown bits before the reset, which must be more than zero, or the test
could not see an unknown bit.

It prints `unknown_before_reset`, `reset_checks` (bits read) and `unknown_after_reset` (the row
reset_unknowns). The same run as above: `unknown_before_reset = 1008`, `reset_checks = 2048`,
`unknown_after_reset = 0`. A copy with the shadow register left out of the reset gives
`unknown_after_reset = 832`, and a copy with the counter's gate_dly left out of it gives 32.

`benches/logic.sh` fails (exit status 1) on a missing file or tool, a failed build, a run that
ends with a non-zero status, a missing figure line, a bench that made no check, or a reset test
that saw no unknown bit before the reset. A figure line that is not `name = integer` stops it
with exit status 2 and names the log and line.

## Failures met

### Reset test: a variable named `before`

- Symptom: `iverilog` stopped with `syntax error` and `Syntax error in variable list` at the
  declaration `int before, ...` in the first draft of the reset test.
- Cause: `before` is a SystemVerilog keyword (constraint ordering).
- Fix: the variable is `at_start`.
- Run: `bash benches/logic.sh`: `unknown_after_reset = 0`, `reset_checks = 2048`.
