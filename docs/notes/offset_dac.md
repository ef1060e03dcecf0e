# offset_dac: design notes

Cell: `xschem/offset_dac.sch`. Runs: the stack bench
(`signoff sim signoff/phosc.toml stack --corner C`).

## 1. The pedestal's fingers fell outside the kit's model bins
- Symptom: under signoff, the stack bench stopped with "could not find a valid modelname" on MP
  (W = 77.7, nf = 185), although the same netlist ran in a plain ngspice deck.
- Cause: W/nf was 0.42 um, the lower edge of a width bin; signoff runs ngspice with
  `ngbehavior=hsa`, which computes W/nf a hair under 0.42.
- Fix: units and fingers 0.5 um wide, inside the bin.

## 2. Multi-finger devices did not carry the current of as many units (plain ngspice)
- Symptom: in plain ngspice a 60-finger pfet carried half the current of 60 single units at the
  same bias, so the pedestal and I_U came out half of their design.
- Cause: the plain runs lacked the start-up file that signoff uses (`ngbehavior=hsa`); with it, a
  finger carries what a unit does. Every design run since uses signoff's start-up file
  (`build/spice/.spiceinit` by hand; the former `benches/run_deck.py` wrote the same).
- Fix: sizes set again under hsa: MR 45 fingers (I_U = 20 nA at tt), MP 107 fingers (I_P = 2.15 uA).

## 3. 127 unit instances made every deck of the macro slower
- Symptom: single runs of the macro's benches took 240 to 670 s each on the extracted core, which
  put the sign-off run, by that estimate, over its 30-minute budget; 127 of the 632 devices of the
  netlist were the offset array's units, one instance each.
- Cause: each unit instance is evaluated on its own at every time point, whether on or off.
- First fix, since undone: group k as one instance of mult 2^k units. The stack bench at tt
  (`signoff sim signoff/phosc.toml stack --corner tt`) read the same I_U (20.06 nA) and I_P
  (2.75 uA), and with `.option klu` in the transient decks the count bench at ss_hot took 364 s
  against 668 s (`signoff sim signoff/phosc.toml count --corner ss_hot`, two runs on a shared
  machine, so the times are rough), with the same counts (78, 183, 287).
- Fix: the array stays one instance a unit, as the gain array's schematic is, so that each unit
  draws its own mismatch; the design review refuses arrays built with mult. The time was won where
  most of it went, in the drawn core's netlist, whose 450 devices the merged extraction brings to
  61 (docs/notes/layout.md). CI then took the time given in the README.

## 4. The step error row (R29)
The row offset_step reads the DAC's worst step from `benches/offset_step.sp`: bias and offset_dac
alone, D held 0.64 V under vdd (the pfet diode's V_SG at the top of the span), the output current
at codes 0 and 127 for the mean step, and each bit's major transition (2^k - 1 to 2^k) for the
steps. Figures (`signoff sim signoff/phosc.toml offset_step --corner C`, schematic, no mismatch):

| corner | mean step (nA) | worst step error (LSB) |
|---|---|---|
| tt | 20.07 | 0.0011 |
| ss_cold | 16.74 | 0.0017 |
| ss_hot | 17.39 | 0.0010 |
| ff_hot | 23.16 | 0.0011 |

With mismatch the figure is much larger: five samples at tt (`--samples 5`) gave 0.16 to 0.85 LSB
(sigma 0.27), so the unit (0.5/8 lvt, 4 um2 of gate) leaves the step near its limit on a real
die. The row is held at the corners only, as the specification's rows are. The planted fault
(the largest group at L = 4) reads 48.0 LSB at tt, and has its own `[[fault]]` entry aimed at the
row; its patch is still to the schematic alone, since the DAC is not drawn yet.
