# LISFA

LISFA is a Python library of analog layout primitives and the 4-bit flash quantizer built from them. The primitives are a common-centroid differential pair with dummies, a current mirror, a cross-coupled latch pair, a poly resistor string with end dummies, and a guard ring with well ties. One design serves SKY130 and SG13G2. The quantizer is meant for the loop of a discrete-time quadrature band-pass ΣΔ modulator in a body-area-network receiver, from -40 to 125 °C over a ±10% supply, after extraction.

Each primitive is an Hdl21 generator that emits a SPICE netlist and a layout drawn with klayout.db. The netlist is written through `sky130_hdl21`, and a plain SPICE writer takes over when hdl21 cannot be imported.

## 1 Set-up

Two commands do all the set-up on a fresh machine. Both create the venv `.venv` (Python 3.11, packages pinned in `requirements.txt`) when it is missing.

| command | what it does |
|---|---|
| `make` | builds every netlist and layout on the default kit (`KIT=sky130`) into `build/` |
| `make test` | builds, runs pytest, the comparator sizing checks and the loaded runs, runs `signoff run` on every configuration in `signoff/`, checks the ladder resistance and the comparator's output wiring, estimates the power of the extracted wiring, prints the bench times, proves the simulator settings on the comparator benches, runs the history bench on the extracted comparator and the clock phases bench on the extracted flash at every corner, and prints `signoff/pending` |

`.ci/run` installs the system packages it needs and then calls `make test`.

## 2 Tools

The project needs the machine's `signoff` command, with Magic, Netgen and KLayout beside it, and the kits under `$PDK_ROOT`. `signoff` is the project's sign-off, and only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed items, all of which are listed in `signoff/pending` with their reasons.

LVS on both kits is the Magic extraction and Netgen match run by `signoff`. The specification names KLayout LVS for SG13G2; no second LVS runner is written here (design review R14).

## 3 Test cells

Each primitive has test cells that `signoff run signoff/lisfa_sky130.toml` takes through DRC (the KLayout deck and Magic's full rules), LVS and extraction. The cells built so far are listed below.

| cell | content | ring |
|---|---|---|
| `lisfa_diffpair_nmos_small` | NMOS pair, 4 fingers a side in one ABBA row, 1.0/0.5 µm units | p+ in the substrate, tied to VSS |
| `lisfa_diffpair_nmos_large` | NMOS pair, 16 fingers a side in two rows (ABBAABBA over BAABBAAB) | p+ in the substrate, tied to VSS |
| `lisfa_diffpair_pmos` | PMOS pair, 8 fingers a side in two rows, 2.0/0.5 µm units | n+ in an n-well, tied to VDD |
| `lisfa_diffpair_nmos_least` | NMOS pair at the kit minimum, 0.42/0.15 µm units, 4 fingers a side in two rows, two dummies at each row end | p+ in the substrate, tied to VSS |
| `lisfa_diffpair_pmos_long` | PMOS pair, 5.0/2.0 µm units, 4 fingers a side in one row | n+ in an n-well, tied to VDD |

| `lisfa_mirror_nmos` | NMOS mirror 1:4, 2.0/1.0 µm units, the diode unit in the centre (OODOO) | p+ in the substrate, tied to VSS |
| `lisfa_mirror_pmos_cascode` | PMOS mirror 1:2 with cascode, each unit a main, cascode, cascode, main stack | n+ in an n-well, tied to VDD |
| `lisfa_latchpair_nmos` | NMOS cross-coupled pair, 4 fingers a device in one ABBA row, 1.0/0.15 µm units, sources on TAIL | p+ in the substrate, tied to VSS |
| `lisfa_latchpair_pmos` | PMOS cross-coupled pair, 4 fingers a device in two rows, sources on VDD | n+ in an n-well, tied to VDD |
| `lisfa_ladder` | the flash ladder: sixteen res_high_po segments of 2.85/3.13 µm, folded at tap 8 into two columns, two dummy bodies at each end of each column, TAP0 to TAP16 labelled | p+ in the substrate, tied to VSS |

The pair's ports are DA, DB, GA, GB, TAIL and the ring net. Each unit is two fingers around its drain, so the finger count a side must split into whole units over the rows, and a single row needs an even number of units for the ABBA order. Dummy gates sit at both ends of every row, with their gates on the ring net and their source and drain on the tail. Drain A and the tail run on metal 2 in a channel above each row, drain B and the tail in a mirrored channel below, so that the two drains see the same wiring.

The mirror's ports are IN, OUT, VCASC (with cascode) and the rail. Each plain unit is two fingers around its drain. A cascoded unit is a main, cascode, cascode, main stack in one diffusion, with the main gates on IN and the cascode gates on VCASC, so the mirror works as a low-voltage cascode and the node between main and cascode is left uncontacted. The output unit count must be even so that the outputs sit evenly on both sides of the diode units.

The latch pair's ports are X, Y, the source net and the ring net. Device A drains to X with its gate on Y, and device B the other way round. Drain X runs above each row and drain Y below, and the cross connections meet on the side spines, Y on the left and X on the right.

The ladder's ports are TAP0 to TAP16 and the ring net, which is also the third terminal of every res_high_po body. Segment k runs from TAP(k-1) to TAP(k). The first column rises from TAP0 and the second falls to TAP16, so taps k and 16-k sit in the same row, the even taps on the inner sides of the columns and the odd taps on the outer sides. Each body has a 2.16 µm contact head at both ends with 0.19 × 2.0 µm licon slots. The dummy bodies have both heads on the ring net.

## 4 Comparator and flash

`lisfa_comparator`, `lisfa_bias`, `lisfa_clock` and `lisfa_flash4` are built as schematics from the device map `lisfa/quantizer/maps/sky130.json` that the sizing code writes. The comparator's preamplifier reaches its StrongARM latch through switches that open on the rising edge, and its outputs are shorted for the first few nanoseconds after the falling edge; gate capacitors on REFP and REFN hold the ladder taps against the kick of that edge; `lisfa_clock` makes the three clocks for all fifteen comparators, and `lisfa_bias` makes VCMO. Their design, sizing, layout and bench results are in `doc/comparator_sky130.rst`.

The comparator, the bias block and the clock block are laid out by `lisfa/layout/blocks.py` from a floorplan table in each module: rings of tiers of blocks, each block rows of one unit geometry with one finger per unit, joined by metal-3 trunks and metal-4 bridges. The schematic holds the dummies that the floorplan draws. `signoff` extracts these three cells with capacitance only; why is in `doc/comparator_sky130.rst` Section 8. `lisfa_flash4` is laid out by `lisfa/quantizer/floorplan.py`: the clock block, the bias block and the fifteen comparators in one column, interleaved 1, 15, 2, 14 up to 7, 9 and 8, the folded ladder at the bottom left with its taps rising in pairs in a channel beside the column, and D1 to D15 brought down in order in a channel on the right; it is extracted flat with capacitance only (`doc/flash_sky130.rst` Section 8).

`lisfa_flash4` holds the ladder (the `lisfa_ladder` test cell's netlist), `lisfa_bias`, `lisfa_clock` and fifteen comparators; comparator k takes tap k as REFP and tap 16-k as REFN, and its OUT is D k. Its netlist is hierarchical: every subcircuit is written once, children first.

Five benches run in `signoff run`. `benches/offset.sp` finds the threshold at mid scale and at the +7 LSB references in each mismatch sample, with the comparator clocked at 25 MS/s by the clock block under the pin load of the flash's other fourteen comparators, on the ladder, by a successive-approximation search whose trial input moves at each falling edge with a 5 ns ramp, and `benches/decision.sp` times a decision at 1 mV beyond the threshold after an opposite full-scale decision; both rows are judged on the extracted comparator. Three benches run on the flash: `benches/thresholds.sp` bisects all fifteen thresholds together from brackets seeded by the taps' operating point and its post script `python -m lisfa.checks.linearity` prints the largest DNL and INL, `benches/fft.sp` samples a -0.5 dBFS sine in bin 13 for 64 cycles and its post script `python -m lisfa.checks.spectrum` prints SNDR and ENOB, and `benches/kickback.sp` clocks the flash for sixteen cycles and prints the largest tap deviation over the periods in which the input holds its level (`tap_mv`), around the rising edges (`edge_mv`) and away from them (`input_mv`). The flash rows are judged on the extracted flash; their design and figures are in `doc/flash_sky130.rst`. Every bench includes the simulator settings of `benches/settings/chosen.spice` (KLU), which `make settings-proof` compares with ngspice's defaults. Each bench prints its cycles or transients, which `make bench-times` sums against the CI budget. The faults that re-run a row run its bench at one corner named in their entry, through `make fault-row`. A sixth bench, `benches/history.sp`, finds the comparator's threshold after a full-scale input of either sign and after a neutral one, by a search of short transients from an operating point, and prints the largest shift (`history_mv`); no row of the specification uses it, so it runs with 100 fF on the schematic in `make loaded` and on the extracted comparator, bias and clock in `make history-extracted`, where `python -m lisfa.checks.history` holds it to 0.3 mV at every corner. The decision bench takes its threshold from trials of two clock cycles at the input under test, the neutral history that the plan names. A seventh bench, `benches/phases.sp`, times LATCH, ISOLATE and EQUALIZEB against the CLK edges in the extracted flash; no row uses it either, and `make clock-phases` runs it at every corner, where `python -m lisfa.checks.phases` holds ISOLATE at least 100 ps outside LATCH and the end of equalising between 5.5 and 10 ns after the falling edge.

## 5 Other targets

| target | what it does |
|---|---|
| `make venv` | creates `.venv` |
| `make sizing` | simulates the comparator at comparators 1, 8 and 15 at every corner, with 100 fF on each preamplifier output, and runs the sizing checks, the full-scale operating point among them; fails when the committed device map differs from the sizing |
| `make loaded` | runs the kickback bench with no added load and with 100 fF on each preamplifier output, and the decision and history benches with 100 fF, at every corner, against the design targets of 5 mV, 5 ns and 0.1 mV (part of `make test`) |
| `make sizing-write` | writes the device map of the sizing |
| `make offset-mc SAMPLES=N` | runs the offset bench with N mismatch samples at every corner |
| `make tables` | writes the unit-device tables of `lisfa/quantizer/tables/sky130` |
| `make check-rings` | runs the guard-ring closure check on `build/gds` |
| `make check-ladder` | simulates the extracted ladder at tt and compares each segment with the hand figure (part of `make test`) |
| `make check-wiring` | sums the extracted capacitance of each preamplifier output, its partner counted twice, against the sizing's 100 fF (part of `make test`) |
| `make check-switching` | estimates as C·V²·f at 1.98 V and 25 MHz the power that the extracted wiring of fifteen comparators and the clock block adds to the flash (part of `make test`) |
| `make check-pins` | checks on `build/gds` that the comparator, bias and clock cells carry the column's trunks at the places of `lisfa/quantizer/column.py`, REFP and REFN pinned at the comparator's left edge, and no bias net or input beside a clock |
| `make history-extracted` | runs the history bench on the extracted comparator, bias and clock at every corner and judges its shift against 0.3 mV (part of `make test`) |
| `make bench-generate` | times the generation of every cell, netlist and GDS, into `build/bench` |
| `make bench-times` | prints, for the last `signoff run`, each bench's runs, cycles (flash benches) or transients (comparator benches) and core-minutes by corner and in all against its share of the CI budget, the bench runs of each fault, and the total in core-minutes (part of `make test`) |
| `make fault-row BENCH=B CORNER=C [FLAGS=…]` | runs one bench at one corner with `signoff sim`, which exits 1 when a binding row is missed, and prints the bench's runs, cycles and core-minutes; the command of the faults that re-run a row at their named corner |
| `make settings-proof` | runs the offset bench (three samples) and the decision bench at tt and ff_cold under `benches/settings/reference.spice` and under `benches/settings/chosen.spice`, and compares every figure run by run within the tolerances of `lisfa.checks.settings` (part of `make test`) |
| `make flash-proof` | the same for the thresholds, fft and kickback benches on the flash (`FLASH_FLAGS=--schematic` for the schematic; empty for the extracted flash); its result is recorded in `doc/flash_sky130.rst` with the commit it ran on |
| `make flash-estimate` | joins the extracted comparator, bias, clock and ladder by the schematic top level of `lisfa_flash4` (extracting them first where their netlists are missing), runs three clock periods of the thresholds, fft and kickback stimuli at tt and ff_cold as sign-off sets ngspice, with the chosen settings, and again with `ESTIMATE_OPTIONS` and an `ESTIMATE_INIT` line where given, and prints load, seconds, time points and Newton iterations a cycle with the core-minutes they project for five corners |
| `make clean` | removes `build/` |

The ring check (`python -m lisfa.checks.rings build/gds`) traces the tap diffusion, licon, li1, mcon and metal 1 of every ring separately and compares the number of closed rings in each cell with the number the generator wrote beside the GDS (`CELL.rings.json`). It exits 0 when every ring is closed, 1 when one is open or missing, and 2 when its input can't be read.

The ladder check (`python -m lisfa.checks.ladder`) runs ngspice on the netlist that `signoff run` extracted from the ladder, at tt and 27 °C with 1 V across the string, and compares every segment with the hand figure: 325 Ω/sq times the drawn squares plus the contact heads, 345.8 Ω·µm over the body width plus 0.156 µm, as in the kit's res_high_po model. It fails when any segment lies more than 10% from the hand figure. Its result is in `doc/ladder.rst`.
