* ==============================================================================
* scan_clock.spice
* Bench clock, reset and sequencer for scanned runs
* ==============================================================================

* 50 kHz through 1 kohm with 5 ns edges, rising at 10 us + n 20 us
VCLK   DCLK 0 pulse(0 {vdd} 9.9975u 5n 5n 9.995u 20u)
RCLK   DCLK CLK 1k

* RST_N starts high and is asserted at 10 ns, because d_cosim with Verilator
* sees no falling edge of an input that starts low. Position 0 is then
* selected during reset, as on silicon, and the token runs from the first edge.
VRESET DRESET 0 pwl(0 {vdd} 10n {vdd} 10.005n 0 1u 0 1.005u {vdd})
RRESET DRESET RST_N 1k
RHOLD  DHOLD HOLD 1k

Xsequencer VDD 0 CLK RST_N HOLD FRAME
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 sequencer
