wiring check case
* ──────────────────────────────────────────────────────────────
* garbled.spice   a capacitor line without a value
* ──────────────────────────────────────────────────────────────
.subckt lisfa_comparator OUTP OUTN VDD VSS
Cw0 outp__a VSS
Cw1 OUTN VSS 1e-14
.ends
