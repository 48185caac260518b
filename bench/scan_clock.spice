* ==============================================================================
* scan_clock.spice
* Bench clock, reset and sequencer for scanned runs at 50 kHz
* ==============================================================================

* 50 kHz through 1 kohm with 5 ns edges, rising at 10 us + n 20 us
VCLK   DCLK 0 pulse(0 {vdd} 9.9975u 5n 5n 9.995u 20u)
RCLK   DCLK CLK 1k

.include scan_reset.spice
