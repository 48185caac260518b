* ==============================================================================
* scan_reset.spice
* Bench reset, hold and sequencer for scanned runs, after their clock
* ==============================================================================

* RST_N starts high and is asserted at 1 ns, because d_cosim with Verilator
* sees no falling edge of an input that starts low. Position 0 is then
* selected during reset, as on silicon, and the token runs from the first edge.
VRESET DRESET 0 pwl(0 {vdd} 1n {vdd} 1.005n 0 1u 0 1.005u {vdd})
RRESET DRESET RST_N 1k
RHOLD  DHOLD HOLD 1k

* The operating point is solved before d_cosim drives its outputs, so SEL0 is
* held high there, as RST_N holds position 0 from power-up on silicon. From
* the first time step the sequencer drives it, low for about 3 ns until RST_N
* reaches the token register.
.ic v(SEL0)={vdd}

Xsequencer VDD 0 CLK RST_N HOLD FRAME
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 sequencer
