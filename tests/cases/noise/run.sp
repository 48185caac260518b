noise case
* ==============================================================================
* run.sp
* Noise bench netlist with two fingers and a poly resistor
* ==============================================================================

.include cells.spice
VDD   VDD 0 1.8
Xpins 0 REF reference_pins
Xdut  VDD 0 REF OUT amp

.subckt reference_pins VSS REF
VREF DREF VSS 0.6
RREF DREF REF 10
.ends reference_pins
