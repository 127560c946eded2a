* ──────────────────────────────────────────────────────────────
* chosen.spice   simulator settings of every bench
* ──────────────────────────────────────────────────────────────

* Under the HSPICE compatibility that sign-off sets, the default
* sparse solver took 1.6 to 1.9 times as long as KLU on the flash.
.option klu
