* ──────────────────────────────────────────────────────────────
* reference.spice   ngspice defaults, against which settings are proven
* ──────────────────────────────────────────────────────────────

* No option: every bench runs with the solver and tolerances that
* ngspice sets by default, and the decks' own options.
