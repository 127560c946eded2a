wiring check case
* ──────────────────────────────────────────────────────────────
* swapped.spice   the hand case with the outputs exchanged
* ──────────────────────────────────────────────────────────────
.subckt lisfa_comparator OUTP OUTN VDD VSS
Cw0 outn__a VSS 20e-15
Cw1 OUTN VSS__b 1e-14
Cw2 outn__c VDD 5e-15
Cw3 outn__a outp__b 6e-15
Cw4 OUTP outn__c 4e-15
Cw5 outp__d VSS 2e-14
.ends
