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
