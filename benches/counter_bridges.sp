* phosc_counter run by d_cosim on Icarus, for the whole-macro decks (count, typ, startup).
* included by count, typ and startup: gives cnt (1 V a count), done and ovf from fout, gate, rst_n.
* bridges with no unknown band and 10 ps delays (R7); see docs/notes/benches.md
.include $ROOT/build/rtl/phosc_counter_built.sp
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model d2a dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phosc_counter.vvp"]
ain [fout gate rst_n] [fout_d gate_d rst_n_d] a2d
adut [fout_d gate_d rst_n_d]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d ovf_d] counter
aout [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d ovf_d]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovf] d2a
bcnt cnt 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
+ + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
+ + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15)
