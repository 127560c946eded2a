wiring check case
* ──────────────────────────────────────────────────────────────
* hand.spice   hand-made capacitors on the outputs
* ──────────────────────────────────────────────────────────────
* OUTP: 30 fF to VSS, 5 fF to VDD, 10 fF to OUTN  -> 35 + 2 x 10 = 55 fF
* OUTN: 20 fF to VSS, 10 fF to OUTP               -> 20 + 2 x 10 = 40 fF
.subckt lisfa_comparator OUTP OUTN VDD VSS
Cw0 outp__a VSS 20e-15
Cw1 OUTP VSS__b 1e-14
Cw2 outp__c VDD 5e-15
Cw3 outp__a outn__b 6e-15
Cw4 OUTN outp__c 4e-15
Cw5 outn__d VSS 2e-14
Cw6 outp__a outp__c 9e-15
Rw0 outp__a OUTP 12.5
.ends
