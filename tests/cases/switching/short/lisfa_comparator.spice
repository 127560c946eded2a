* ──────────────────────────────────────────────────────────────
* lisfa_comparator.spice   case with a switched net left out
* ──────────────────────────────────────────────────────────────
.subckt lisfa_comparator CLK ISOLATE EQUALIZEB OUT OUTB VINP VDD VSS
Cw1 CLK VSS 10e-15
Cw2 xn xp 2e-15
Cw3 OUT VSS 4e-15
Cw4 VINP VSS 5e-15
Cw5 isolate VDD 1e-15
Cw6 equalizeb VSS 1e-15
Cw7 t VSS 1e-15
Cw8 p1 VSS 1e-15
Cw9 p2 VSS 1e-15
Cw10 bn VSS 1e-15
Cw11 bp VSS 1e-15
Cw12 sn VSS 1e-15
.ends lisfa_comparator
