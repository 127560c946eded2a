wiring check case
* ──────────────────────────────────────────────────────────────
* untouched.spice   no capacitor on OUTN
* ──────────────────────────────────────────────────────────────
.subckt lisfa_comparator OUTP OUTN VDD VSS
Cw0 outp__a VSS 1e-14
.ends
