* ──────────────────────────────────────────────────────────────
* lisfa_clock.spice   hand case of the wiring-power estimate
* ──────────────────────────────────────────────────────────────
.subckt lisfa_clock CLK LATCH ISOLATE EQUALIZEB VDD VSS
Cw1 CLK VSS 3e-15
Cw2 k1 LATCH 2e-15
Cw3 VDD VSS 50e-15
Cw4 VBP VCMO 9e-15
.ends lisfa_clock
