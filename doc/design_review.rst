Design review
=============

Each finding of the design reviews is listed with its failing case, its
severity, the fix (or the reason for none), and the test or run that covers
it with its result. R1 to R12 come from the review of the plan, R13 to R17
from the review of the first cut, R18 to R21 from the review of the revised
plan, cases 1 to 3 from the second review of the plan, R22 to R33 from the
review of the drawn core, the model and the digital block, and R34 to R38
from the review of the plan's repairs, R39 to R51 from the review of the drawn
macro with the correction to R23's test, and R52 to R56 from the review of
the revised plan. "Sign-off run" is
``signoff run signoff/phosc.toml`` (or ``signoff/phosc_core.toml``,
``signoff/phosc_analog.toml``) as ``.ci/run`` runs it; "sim" is ``signoff sim
signoff/phosc.toml BENCH --corner C``. Rows R39 to R56, and the results of
R21, R23 and R35, give figures from the sign-off runs of ``.ci/run`` on a fresh
clone of commit abbb993 (the stack rebalanced, the offset DAC segmented, RING
off the pins) unless a row names a sim; rows R22 to R38 give figures from the
sign-off runs of ``.ci/run`` on a fresh clone of commit 8df1343 (about 17
minutes on 8 cores; phosc SIGNOFF OPEN on cascode_margin alone, phosc_core and
phosc_analog SIGNOFF PASS) on the drawn macro; the rows before them give the
figures of the run that closed them (commit 7676def, the core drawn, bias, the
offset DAC and the buffer then schematics), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 20 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - clearing on the first synchronised edge and counting from the next
       reads N - 1 edges (115 against 116.6 at tt, pH 4, 20 us)
     - serious
     - COUNT is the number of FOUT rising edges at which the synchronised
       gate is high; the opening edge counts one
     - ``logic`` bench (``benches/tb_phosc_digital.sv``, the counter's
       checks run through the top ``phosc_digital``): floor or ceil of
       f*T over FOUT period and GATE phase; planted fault
       ``counter_opening_zero``
     - logic_failures 0 (sign-off run, 6288 checks); the planted fault fails it with 872 checks: caught
   * - R2
     - the reset span needs 0.63 of the reset gain at ff, beyond a
       symmetric range
     - serious
     - asymmetric gain range, G(g) proportional to 58 + g, reset code 42,
       steps of 1 %
     - ``trim`` bench at ss_cold, tt, ff_hot (27 C, 1.8 V); row
       trim_gain_code (codes 3 to 60)
     - gain codes 54 (ss_cold), 31 (tt), 10 (ff_hot): met
   * - R3
     - code 127 sinks more than I_S at pH 4 at ss (the ring stops); code 0
       with gain 63 at ff_hot drives the ring to about 45 MHz
     - serious
     - a fixed pedestal I_P plus a 7-bit array; I_M at least 1 uA and f at
       most 60 MHz at every code and corner
     - ``stack`` bench at the code ends; ``fmax`` deck (offset 0, gain 63,
       ff_hot, top of span); row trim_offset_code (codes 8 to 119)
     - fmax 31.9 MHz at ff_hot (at most 60); offset codes 38, 60, 84 (8 to 119); I_M at offset 127 at least 1.34 uA (stack at the four corners, schematic with R_S as drawn; 1.60 uA at the worst crossing before that change, docs/notes/corners.md): met
   * - R4
     - the count bench could compare COUNT with f taken from FOUT, so a
       buffer that doubles edges or a dead ring passes
     - serious
     - f from RING before C_0; RING and FOUT edges must be equal in each
       window; windows open 10 R_EL*C_G after the step
     - ``count`` bench, row count_error; planted fault
       ``ring_stopped_count``
     - count_error 0.37 to 0.67 counts over the corners; the stopped ring scores 1200 counts: caught
   * - R5
     - the unstarved pull-up bows the ring concave by about 2 % FS and K_R
       falls 11 % over the span
     - moderate
     - wide hvt pull-ups (W/L 24/0.35), signed bow budget, T0 at most 1 ns;
       the model carries K_R(I_R) as a curve from the drawn core
     - ``ring`` bench with ideal sinks at four corners
       (docs/notes/ring.md); in situ, the ``transfer`` bench; the ``model``
       bench, row model_agreement
     - ring bow +1.44 to +1.69 % of span with ideal sinks (ring bench, docs/notes/ring.md); in situ, transfer nonlinearity 0.05 to 0.41 % FS; K_R 2.58 to 2.00 MHz/uA over the span and model_agreement 0.091 % FS at tt (at most 1): met
   * - R6
     - pass 2 toward mid-range cannot solve U when pass 1 ends at 64 or 65
     - serious
     - pass 2 at pass 1's offset moved 16 codes (case 1 below); rows carry a
       pass column
     - pytest known answers with pass 1 at 64, at the range ends and at
       every offset, in both row orders
     - tests/test_trim.py passes (``.ci/run``)
   * - R7
     - adc_bridge's unknown band makes Icarus see x, and posedge fires twice
       per FOUT edge (460 counts against 230)
     - serious
     - bridges with no unknown band and 10 ps delays
     - ``bridge`` deck at 1, 5, 20 and 47 MHz, six GATE phases; row
       bridge_double_counts
     - bridge_double_counts 0: met
   * - R8
     - with no FOUT edge the counter never clears nor raises DONE
     - moderate
     - DONE and the clear do not wait for FOUT; a window without edges reads
       0; the buffer parks at a defined level
     - ``logic`` bench with FOUT held; ``startup`` bench from VDD = 0 at
       every corner
     - logic_failures 0 with FOUT held in the RTL bench; startup 0.15 to 0.63 counts at every corner: met
   * - R9
     - a pfet_01v8 diode at D leaves M_IS in triode at ss_cold, 1.71 V, top
       of span
     - serious
     - pfet_01v8_lvt mirror devices at L of 1 um or more; stack budget
     - ``stack`` bench at ss_cold, top of span (schematic)
     - V_DS spare of M_IS at the top: 320 mV at ss_cold, 382 to 659 mV at the other corners (schematic with R_S as drawn, docs/notes/sense.md); 278 mV at the worst crossing (docs/notes/corners.md)
   * - R10
     - simulating 1 ms gates for the trim would take hundreds of CPU-hours
     - moderate
     - counts as floor(f * 1 ms) from f over 10 periods after settling; one
       transient a pass; a CPU budget per bench
     - ``.ci/run`` prints each bench's time
     - CI 1037 s on 8 cores; bench CPU times printed (60 CPU-min for the macro); the drift bench trims once and reads three 1 ms counts from f (50 s)
   * - R11
     - one IBIAS pin feeding two references splits 2 uA by their sizes
     - serious
     - a ``bias`` cell is the only load on IBIAS and hands out NREF and VCAS
     - ``stack`` bench prints the NREF current and VCAS at each corner
       (schematic)
     - NREF 0.852 to 0.943 uA, VCAS 1.032 to 1.115 V over the four corners (schematic; docs/notes/sense.md)
   * - R12
     - a dead, saturated or out-of-range counts file gives codes with exit
       status 0
     - moderate
     - refusal with the line and reason (exit 2); clamped dies exit 3
     - pytest cases in tests/cases/
     - tests/test_trim.py passes (``.ci/run``)
   * - R13
     - the trim bench read f with trtol 7 and a 2 ns step: up to 2.3 % on a
       frequency; sample 3 failed at 3.56 % FS
     - serious
     - ``.option trtol=1`` and a step of at most 1 ns in every bench that
       reads periods; a convergence run
     - rows trim_error and trim_error_mismatch; the convergence run in
       docs/notes/trim.md
     - trim_error 0.18 to 0.92 % FS; all 20 mismatch samples 0.11 to 1.16 % FS; residual error of the 1 ns, trtol 1 setting 0.15 % of f: met
   * - R14
     - ``make typ`` ran through a script that copied the sign-off's model
       header, so the two could disagree silently
     - minor
     - ``typ`` is a bench of the configuration and ``make typ`` runs
       ``signoff sim`` on it; the script is removed
     - row typical_function
     - typical_function 0.64 counts (at most 1): met
   * - R15
     - start-up, the buffer loop's stability, the main function at typical
       and the counter's bench had no row
     - moderate
     - locked rows startup, buffer_phase_margin, typical_function and
       logic_failures
     - those rows
     - startup, buffer_phase_margin (78.9 to 81.2 deg), typical_function and logic_failures met
   * - R16
     - the counter landed without its planted fault; the layout fault and
       the model's circuit fault were not listed
     - moderate
     - counter fault now; pending keys for the model's fault until its part
       lands
     - sign-off run, faults
     - counter fault caught (872 checks); the model's circuit fault ``offset_unit_length`` (the offset DAC's largest group at L=4) caught by model_agreement (7.80 % FS)
   * - R17
     - once drawn, ``phosc_core`` would exist twice in a deck and the include
       order would decide which one runs
     - serious
     - the levels above never include the core; it comes only from the
       sign-off's netlist (a listed cell with its layout)
     - every deck of ``signoff/phosc.toml`` includes only
       ``spice/phosc_analog.spice``; sim output names only bias,
       offset_dac and the buffer's leaves as schematics
     - every ``signoff sim`` run of a macro bench names only bias, offset_dac, buffer_coupling and buffer_inverters as schematics; the core comes from its extraction. Since the macro is drawn, no deck includes ``spice/phosc_analog.spice`` either: the macro comes from its extraction (sign-off run of 8df1343, the macro's rows on the configured netlists)
   * - R18
     - the start-up row passed a ring that never starts (empty window, f =
       1 Hz, COUNT 0)
     - serious
     - a gate with fewer than 10 RING edges, or RING and FOUT edges unequal,
       scores 1200 counts, in ``startup`` and ``typ``
     - planted fault ``ring_stopped_startup``
     - the stopped ring scores 1200 counts at every corner: caught
   * - R19
     - faults planted in the core's SPICE stop reaching the rows once the
       core is drawn
     - serious
     - the stopped ring ties VCAS to VSS in ``spice/phosc_analog.spice``; the
       layout fault patches the layout script
     - planted faults ``ring_stopped_count``, ``ring_stopped_startup`` and
       the layout fault in ``signoff/phosc_core.toml``
     - both stopped-ring faults caught (1200 counts); the layout fault caught by LVS (wrong gain unit sizes); the circuit fault of the model, in ``xschem/offset_dac.sch``, caught by model_agreement (7.80 % FS)
   * - R20
     - with ``phosc_core`` listed, the noise bench's cells would be undefined
       and the extraction holds the ring's devices
     - serious
     - sense, gain_dac and starve_mirror stay listed as schematics for the
       noise bench; its figure is a schematic's
     - row noise
     - noise 30.4 uV rms on the schematic cells (at most 60), with R_S drawn as the layout's four segments and the band closed at 500 Hz (sense and bench notes): met
   * - R21
     - 2.9 fF of wiring a ring node would push the ss die off the gain range
     - serious
     - C_N cut for the wiring; on the extraction the trim's codes keep at
       least 3 codes from each end
     - rows trim_gain_code and trim_offset_code on the extracted core
     - on the extracted core (7676def): gain codes 54 and 10 at ss_cold and ff_hot (3 to 60), offset codes 38 and 84 (8 to 119): met. On the drawn macro (8df1343): gain codes 58 and 13, 2 codes from the end. Then on the drawn macro with the stack rebalanced and RING off the pins (sign-off run of abbb993, drawn macro): gain codes 53 (ss_cold), 31 (tt), 11 (ff_hot) with C_N 4.7 x 6.57 um, offset codes 37, 61, 87: met, at least 3 codes from each end
   * - case 1
     - pass 2 moved 16 codes toward 64 lands on pass 1's offset from 80
       (U is 0/0)
     - serious
     - within 32 codes of 64, pass 2 moves 16 codes away from 64, otherwise
       toward it
     - pytest at every pass-1 offset 0 to 127
     - tests/test_trim.py passes (``.ci/run``)
   * - case 2
     - a user with pass 1's pair alone had no way to get pass 2's codes
     - moderate
     - pass 1 alone prints the pass-2 codes marked ``next``; pass 2 without
       pass 1 is refused
     - pytest known answers and refusals
     - tests/test_trim.py passes (``.ci/run``)
   * - case 3
     - with reset code 32 and steps of at most 1.1 %, code 3 gives no less
       than 0.68 of G(32), short of ff's 0.63
     - serious
     - reset gain code 42, G(g) = 58 + g units, one code 1 % of G(42)
     - row trim_gain_code at ss_cold, tt, ff_hot
     - gain code 10 at ff_hot, 54 at ss_cold: met
   * - R22
     - x, the buffer's inverter input, ran from 0.52 to 2.49 V at tt and
       to 2.66 V at ff_hot: 1.8 V gates beyond VDD on every cycle
     - serious
     - x's DC from a replica of inverter 1 (input tied to output) through
       R_F 4.9 Mohm, C_0 0.30 pF against C_X 0.10 pF and the gates
       (docs/notes/buffer.md)
     - rows buffer_headroom_high and buffer_headroom_low (bench
       buffer_swing, the running macro at the low end, the top of the span
       and the fmax codes); sim at each corner, schematics of the buffer
     - highest node 0.020 to 0.023 V over VDD, lowest -0.044 to -0.050 V (sign-off run of 8df1343, four corners, drawn macro): met
   * - R23
     - at the keeper clamp the cascodes had 5 to 33 mV too little V_DS
       (0.137 against 0.142 V of V_DSAT at tt)
     - moderate
     - four rebalancings of the stack failed (docs/notes/starve_mirror.md,
       item 5); the fifth, R39's (24/12 bottoms, 8/0.5 cascodes, VKEEP and
       VCAS made from copies of I_R), landed
     - rows cascode_margin and ring_floor (bench ``stack_margin``, the
       running macro at the top of the span, offset 0, gain 63, every
       corner)
     - on 8df1343 cascode_margin -161.2 to -11.5 mV: missed; after R39:
       cascode_margin 58.0 to 80.0 mV (at least 50), ring_floor 0.174 to 0.210 V (sign-off run of abbb993, drawn macro): met
   * - R24
     - the core's row ran on bench sources at VCAS and D that ignore the
       corner, and on 10 periods a point
     - moderate
     - the core bench runs the drawn bias cell and offset DAC at reset
       codes, 20 periods a point
     - row core_nonlinearity (``signoff/phosc_core.toml``)
     - 0.109 to 0.512 % FS (at most 2): met
   * - R25
     - FOUT drove no load in any macro bench
     - minor
     - every macro bench loads FOUT with 20 fF (the route to the digital
       block and its clock buffer, an estimate); the buffer benches too
     - every macro deck and command bench (``cfout fout 0 20f``)
     - rows count_error 0.518 to 0.718 counts, startup 0.103 to 0.409 counts,
       supply_current 65.4 uA: met
   * - R26
     - bias, offset_dac and the buffer had no wire loads, nor the route from
       A to the buffer
     - minor
     - the whole macro drawn (``layout/macro.tcl``); every macro row of
       ``signoff/phosc.toml`` simulates its extraction
     - ``signoff/phosc_analog.toml``: DRC, LVS, extraction, LEF and row
       macro_span
     - DRC 0, LVS match, LEF true, macro_span 9.89 to 16.3 MHz (at least
       8); the macro's rows reported on the configured (drawn) netlists
   * - R27
     - the noise row takes IBIAS as noiseless
     - minor
     - the datasheet states the IBIAS noise and tolerance the rows assume
       and the input-referred noise per unit of IBIAS noise
     - the model bench's IBIAS step (``ibias.sp``); datasheet section on
       the bias input
     - -78.6 nV/rtHz at the input per pA/rtHz of IBIAS; 29.5 pA/rtHz would
       fill the noise row (model bench at tt)
   * - R28
     - model_agreement at reset codes only, where a doubled gain unit reads
       0.000 % FS
     - moderate
     - agree_pct is the worst over the reset codes, the model's trimmed
       codes and offset 0 with gain 63, each a transfer of the macro
     - row model_agreement; pytest cases with a doubled gain unit and a
       doubled offset step
     - 0.52 % FS (at most 1): met; the pytest cases fail the
       altered models as they must
   * - R29
     - the offset fault was caught by the model's law, not by a figure of
       the design
     - minor
     - a row on the drawn offset DAC's worst step error over the 128 codes
     - row offset_step (every corner); planted fault
       ``offset_unit_length_step``
     - 0.0012 to 0.0018 LSB (at most 0.5): met; the fault reads 48 LSB:
       caught
   * - R30
     - every dynamic-range test passed with the slope doubled or the gate
       time dropped
     - minor
     - known-answer test on the linear chain (10,000 counts over 6 S_N in
       1 ms); the noise band 1 Hz to 1/(2 T_gate)
     - pytest (tests/test_model.py)
     - passes; a doubled slope, a dropped gate time or a fixed band fails
       it
   * - R31
     - ``make trim`` passed the file name to the shell unquoted and turned
       exit 3 into 2; negative and short-gate counts were refused as a dead
       ring
     - moderate
     - the name passed through the environment as one word; negative, zero
       and short-gate counts refused with their own reasons; the columns,
       states and exit codes in the README. GNU make exits 2 for any failed
       recipe, so ``make trim`` prints the trim's status 3 or 2 and
       ``python3 -m trim`` returns it
     - pytest (tests/test_trim.py): a name with a space, a name with ``;``,
       the statuses through make, the refusals
     - passes
   * - R32
     - ``make datasheet`` stopped on a fresh machine and CI never ran it
     - moderate
     - ``.ci/run`` installs rsvg-convert and pngquant (Debian) and runs
       ``make datasheet`` after the sign-off
     - ``.ci/run``
     - the datasheet written from CI's run
   * - R33
     - the documents gave the same figures several ways, retyped
     - minor
     - one results table, generated from one named sign-off run, in the
       README and the datasheet; limits from the configurations
     - ``make datasheet``
     - README and datasheet tables written by docs/datasheet.py from CI's run
   * - R34
     - a capacitor from x to VSS alone loads inverter 0 with 1.17 pF, and
       R_F from y pins x's average at D*VDD, not at the trip
     - serious
     - as R22: x's average at the replica's trip whatever the duty; inverter
       0 sees about 0.08 pF; R_F*C 1.87 us at ff_hot
     - row buffer_straddle (bench buffer_swing); row supply_current; the
       buffer bench (edges, parking, crowbar, R_F*C)
     - x 0.414 to 0.442 V beyond V_M on both sides, supply 65.4 uA at tt (sign-off run of 8df1343, drawn macro); edges equal from 1 to 60 MHz after IN's first 0.5 us (buffer bench, sim, four corners): met
   * - R35
     - a keeper clamp 150 mV higher stalls the ring at ss_cold; a lower VCAS
       puts the bottom devices in triode
     - serious
     - as R39: the clamp on its own line VKEEP, 0.17 to 0.21 V under the
       takeover level, and VCAS from a diode fed by a copy of I_R
     - rows cascode_margin and ring_floor at every corner
     - as R23: met
   * - R36
     - compensated mode: COUNT carries f_ref's relative noise in full
     - serious
     - concerns the compensated mode (a reference ring), which is not built
       here
     - the noise and dynamic-range rows in the compensated mode, when it is
       built
     - open, with the compensated mode
   * - R37
     - compensated mode: one trim register cannot serve both modes
     - serious
     - concerns the compensated mode, which is not built here
     - the trim rows in each shipped mode, when it is built
     - open, with the compensated mode
   * - R38
     - once the macro is drawn, a patch to the macro's SPICE or to a drawn
       leaf's schematic alone breaks only LVS
     - moderate
     - each circuit fault patches the schematic and the drawing together:
       the stopped ring (since R39, the cascode gates on VSS) in
       ``xschem/starve_mirror.sch`` and ``layout/core.tcl``, the offset
       fault (since R42, unary element U8 at L = 4) in
       ``xschem/offset_dac.sch`` and ``layout/offset_dac.tcl``
     - the sign-off's fault runs; ``signoff extract`` of each patched copy
     - LVS matches with either patch (``signoff extract`` on a patched
       copy); on 8df1343 the stopped ring caught by count_error and startup (1200 counts), the offset fault by model_agreement (7.84 % FS) and offset_step (48.0 LSB); on abbb993 (the faults reworked for R39 and R42) the stopped ring by count_error and startup (1200 counts), the offset fault by model_agreement (2.91 % FS) and offset_step (22.9 to 24.6 LSB)
   * - R39
     - no bias met cascode_margin at ss_cold with 12/16 bottoms and 4/1
       cascodes: the stack needed S at 0.488 V or more, the ring's floor
       allowed 0.443 V at most; the falls drew 4.9 to 6.1 % over I_R
     - serious
     - bottoms 24/12 and cascodes 8/0.5 (two fingers each); the keepers on a
       line of their own, VKEEP, from a replica of the ring's pull-up (hvt
       3/0.35) and a keeper replica at I_R/8; VCAS from a diode fed by its
       own I_R/8 copy through a long pfet mirror (docs/notes/starve_mirror.md)
     - rows cascode_margin, ring_floor and fall_current (bench
       ``stack_margin``, the running macro at the top of the span, offset 0,
       gain 63, every corner); seven crossings and 10 mismatch samples by sim
     - cascode_margin 58.0 to 80.0 mV (at least 50), ring_floor 0.174 to 0.210 V (at least 0.15), fall_current 0.081 to 0.098 % (at most 1), every corner (sign-off run of abbb993, drawn macro): met; seven crossings (least margin 60.5 mV) and 10 mismatch samples at tt (60.0 to 72.0 mV) by sim on the drawing of 03380f2 (docs/notes/starve_mirror.md)
   * - R40
     - VCAS, a 0.9 uA node on eight gates, rippled 26 to 30 mV with the ring
     - serious
     - 1.0 pF of MIM (30 x 16.5 um) on VCAS and on VKEEP, over the bottom
       devices (the generators' routing columns left no room for 1 pF over
       them)
     - row bias_ripple (bench ``stack_margin``, every corner)
     - VCAS and VKEEP 1.61 to 2.10 mV peak to peak, VKEEP the larger (at most 5), every corner (sign-off run of abbb993, drawn macro): met
   * - R41
     - the keeper clamp did not follow VDD while the takeover level does: 57
       mV of droop at ss_cold crossed ring_floor
     - moderate
     - VKEEP referred to VDD through the pull-up's replica (R39)
     - sim of ``stack_margin`` at ss_cold, 1.71 and 1.89 V
       (``--at vdd=1.89``)
     - floor headroom 0.173 V at 1.71 V and 0.175 V at 1.89 V: 2.3 mV for
       the 0.18 V step, under the third of it (60 mV) that the fix asks:
       met (docs/notes/starve_mirror.md, drawing of 03380f2)
   * - R42
     - the offset DAC's worst step reached 1.61 LSB over the 20 fixed-seed
       samples (0.5/8 units, sigma about 6 %)
     - serious
     - as R55: fifteen unary elements of 8 units and three binary bits,
       units 0.9/16 lvt, MR and MP drawn apart as 3 and 9 fingers of
       4.6/4.5, a 4-to-15 decoder of static gates in the cell; unary
       elements in a common centroid with dummies (docs/notes/offset_dac.md)
     - row offset_step_mismatch (bench ``offset_step``, 20 fixed-seed
       samples at tt); row offset_step (every corner); planted fault
       ``offset_unit_length_step``
     - offset_step_mismatch 0.123 to 0.300 LSB over the 20 samples (at most 0.5), least step 0.700 LSB (no step below zero); offset_step 0.00045 to 0.00098 LSB at the corners (sign-off run of abbb993, drawn macro): met; the fault (element U8 at L = 4, schematic and drawing together) reads 22.9 to 24.6 LSB in offset_step and 2.91 % FS in model_agreement: caught
   * - R43
     - RING, a pin wired straight to the ring node: 6 fF of a chip's wiring
       would push the ss_cold gain code past its range; the LEF's
       obstructions leave holes
     - serious
     - RING is no pin: the ring node runs on m4 only to the buffer and is
       labelled for the benches' probes (``v(xdut.ring)``); the LEF's
       obstructions belong to the next issue
     - the LEF that ``make layout`` writes; row trim_gain_code; the
       obstructions with the next issue
     - the LEF written by ``make layout`` has no RING pin; trim gain codes 53 (ss_cold), 31 (tt), 11 (ff_hot), at least 3 codes from each end of 0 to 63 (row 3 to 60), offset codes 37, 61, 87 (sign-off run of abbb993, drawn macro): met. Obstructions: open, with the next issue
   * - R44
     - metal density and antennas never checked; a chip's fill would land
       over the ring nodes, the MIMs and R_F
     - serious
     - belongs to the next issue ("A macro to place, with power-down, and a
       trim to trust"): fill drawn by the macro's script, density = true, the
       kit's antenna check in CI
     - the macro's density check; the kit's antenna check
     - not run here: open, with the next issue
   * - R45
     - the circuit faults run only in phosc.toml, whose fault runs hold no
       LVS
     - moderate
     - belongs to the next issue: the stopped-ring fault listed in the
       macro's own configuration too
     - that fault's run in ``signoff/phosc_analog.toml`` with LVS matching
     - not run here: open, with the next issue
   * - R46
     - the macro is 31,584 um2 against an aim of 25,000
     - moderate
     - belongs to the next issue: compaction and a smaller R_F
     - the macro's area at most 25,000 um2
     - not run here: open, with the next issue
   * - R47
     - pass-2 counts from a 0.9 ms gate are accepted and leave 16 % FS
       after trim
     - serious
     - belongs to the next issue: a die whose span ratio departs from the
       gain law is refused
     - pytest on that file and on the corners' and samples' dies
     - not run here: open, with the next issue
   * - R48
     - a clamped die prints state ``final``; through make a clamped lot and
       a refused file both exit 2
     - serious
     - belongs to the next issue: a state ``clamped``; the README sends
       testers to ``python3 -m trim``
     - pytest on a clamped lot
     - not run here: open, with the next issue
   * - R49
     - ``make trim`` expands ``$`` in the file's name and takes ``-h`` as
       an option
     - moderate
     - belongs to the next issue: ``$(value COUNTS)``, unexported, quoted,
       after ``--``
     - pytest with the three names
     - not run here: open, with the next issue
   * - R50
     - the documents give one figure several ways; model records carry no
       commit; the noise row's conditions omit where S1 to S3 are held
     - moderate
     - belongs to the next issue (the documents); here the noise row's
       bench says in its first lines where it holds S1 to S3
     - every figure traced to the named run
     - not run here: open, with the next issue
   * - R51
     - the starving mirror's schematic said its devices never left
       saturation; the note read as a history of attempts
     - moderate
     - the schematic's texts give the sizes' reasons and the rows' figures;
       docs/notes/starve_mirror.md and offset_dac.md open with the design as
       it stands (devices, sizes, reasons, figures by row), then each failure
       as symptom, cause, fix
     - reading the schematics' texts and the two notes against the sign-off
       run's figures
     - done; the figures they cite come from sims on the drawing named in
       each note
   * - R52
     - ``standby_current`` cannot be met with IBIAS applied: the bench
       counted the IBIAS pin too
     - serious
     - belongs to the next issue (power-down): the row counts the VDD pin
       alone, IBIAS's diode keeps conducting
     - row standby_current with the IBIAS pin's voltage beside it
     - not run here: open, with the next issue
   * - R53
     - compensated mode: the planned budget started from 60 uA; with the
       rebalance and a replica it reaches 82.4 uA
     - serious
     - belongs to the compensated mode (the issue after next), which is not
       built here
     - supply_current in both modes, when it is built
     - open, with the compensated mode
   * - R54
     - compaction alone leaves the macro at about 25,250 um2 before the
       decoupling MIMs and the EN switches
     - moderate
     - belongs to the next issue: R_F shrinks too; MIMs over devices
     - the macro's area at most 25,000 um2
     - not run here: open, with the next issue
   * - R55
     - three unary bits leave a major step of 0.17 LSB sigma, over 0.5 LSB
       about one time in three over the 20 samples
     - moderate
     - four unary bits (fifteen elements of 8 units), as R42
     - row offset_step_mismatch on the 20 samples; a draw the rows never use:
       samples 21 to 40 (``signoff sim signoff/phosc.toml offset_step
       --corner tt --samples 40``, read from their own run logs)
     - the 20 samples: 0.123 to 0.300 LSB, least step 0.700 LSB (sign-off run of abbb993, drawn macro); samples 21 to 40, a draw the rows never use: 0.151 to 0.478 LSB, least step 0.522 LSB (``--samples 40`` by sim on the drawing of the offset DAC's branch, docs/notes/offset_dac.md): met, 0.02 LSB under the bound at its worst
   * - R56
     - if EN falls while GATE is high, DONE never rises and the next count
       mixes edges from before standby
     - moderate
     - belongs to the next issue (power-down): EN falls only with GATE low
       and DONE high, a timing condition in the datasheet
     - the wakeup bench drops EN in an open window, resets, and reads the
       next window within 1 count
     - not run here: open, with the next issue
   * - R57
     - FOUT exceeds 60 MHz briefly after a 10 ns supply ramp; the datasheet
       gave no exception
     - minor
     - datasheet: 60 MHz once running; GATE low for 6 us after the ramp
     - none: documents only
     - datasheet corrected; not simulated here
