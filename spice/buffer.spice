* buffer: ring node to rail-to-rail FOUT through a C_0-coupled inverter biased at its trip.
* The replica's input is tied to its output here, not inside buffer_inverters, so that the
* buffer_loop bench can break the self-biased inverter's loop at its input with the same cells.
.subckt buffer VDD VSS IN OUT
* input inverter, C_0 from in_n to x, C_X from x to VSS, R_F from vm to x
xcoupling VDD VSS IN x vm buffer_coupling
* inverter 1 x to y, its replica self-biased at vm, restoring inverters to OUT
xinverters VDD VSS x vm vm OUT buffer_inverters
.ends buffer
