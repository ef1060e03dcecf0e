* phosc_analog: the whole analog macro (core, bias, offset DAC, buffer).
* Ports (architecture): VDD VSS VSG IBIAS O[6:0] G[5:0] FOUT
*   IBIAS  2 uA from the bench into bias (its only load), O[6:0] offset code, G[5:0] gain code,
*   FOUT   buffered ring output to the counter. The ring node RING (before C_0) is no port (R43):
*   benches probe it as v(xdut.ring), named by its label in the drawing.
.include buffer.spice
.subckt phosc_analog VDD VSS VSG IBIAS O[6] O[5] O[4] O[3] O[2] O[1] O[0] G[5] G[4] G[3] G[2] G[1] G[0] FOUT
* reference line NREF for the offset DAC, from IBIAS alone
xbias VDD VSS IBIAS NREF bias
* pedestal plus 7-bit offset current into D
xoffset VDD VSS NREF D O[6] O[5] O[4] O[3] O[2] O[1] O[0] offset_dac
* the drawn core: sense, gain array, starving mirror, ring
xcore VDD VSS VSG D G[5] G[4] G[3] G[2] G[1] G[0] RING phosc_core
* C_0 and the self-biased inverter with its restoring stage: rail-to-rail FOUT
xbuf VDD VSS RING FOUT buffer
.ends phosc_analog
