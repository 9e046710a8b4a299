* A stand-in for quench_osc whose transconductor nodes carry known capacitances, for the
* loop-node deck of studies/gm_extracted: sense 150 fF, lift 40 fF, upper 60 fF and lower 20 fF,
* each with a conductance to ground and a coupling capacitor to VS, which the deck holds.
.subckt quench_osc VDD VSS IREF VREF EN T4 T3 T2 T1 T0 IBIAS VS
xgm VDD VSS VS IBIAS known_gm
RIBIAS VDD IBIAS 1meg
RIREF IREF VDD 1meg
.ends
.subckt known_gm VDD VSS VS IBIAS
Csense sense VSS 125f
Cvs sense VS 25f
Gsense sense VSS sense VSS 2u
Clift lift VSS 40f
Glift lift VSS lift VSS 8u
Cupper upper VSS 60f
Rupper upper VSS 50k
Clower lower VSS 20f
Rlower lower VSS 20k
.ends
