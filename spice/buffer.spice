* buffer: ring node to rail-to-rail FOUT through a C_0-coupled self-biased inverter.
* The loop of R_F is split between the two leaves at x, the self-biased inverter's input, so that
* the buffer_loop bench can break it there with the same cells.
.subckt buffer VDD VSS IN OUT
* input inverter, C_0 from in_n to x, R_F from y to x
xcoupling VDD VSS IN x y buffer_coupling
* self-biased inverter x to y, restoring inverters to OUT
xinverters VDD VSS x y OUT buffer_inverters
.ends buffer
