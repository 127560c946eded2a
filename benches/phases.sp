LISFA clock phases in the flash
* ──────────────────────────────────────────────────────────────
* phases.sp   LATCH, ISOLATE and EQUALIZEB crossings in the flash
* ──────────────────────────────────────────────────────────────

.param period = {1 / fclk}
.param first  = {period / 2}

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0
ibias    vdd     ibias  10u

* corner values read back in the control script
vperiod  period  0   {period}

* references and inputs at mid-scale
vrefp    refp    0   {vrefp}
vrefn    refn    0   {vrefn}
vinp     vinp    0   {vcm}
vinn     vinn    0   {vcm}

* clock, rising at n - 1/2 periods and falling at n periods
vclk     clk     0   pulse(0 {vdd} {first - 50p} 100p 100p {period / 2 - 100p} {period})

xdut     vinp vinn refp refn ibias clk
+        d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+        vdd vss  lisfa_flash4

* output loads
cd1      d1      0   20f
cd2      d2      0   20f
cd3      d3      0   20f
cd4      d4      0   20f
cd5      d5      0   20f
cd6      d6      0   20f
cd7      d7      0   20f
cd8      d8      0   20f
cd9      d9      0   20f
cd10     d10     0   20f
cd11     d11     0   20f
cd12     d12     0   20f
cd13     d13     0   20f
cd14     d14     0   20f
cd15     d15     0   20f

* Two cycles; the phases are read in the second, from the rising edge
* at 1.5 periods and the falling edge at 2 periods.
.tran 50p {2 * period + 14n}

.control
set num_threads=1
run
echo "phases: 2.35 cycles"

let period = v(period)[0]
let half   = v(vdd)[0] / 2
let rising  = 1.5 * period
let falling = 2 * period
meas tran isolate_up   when v(xdut.isolate)=$&half   rise=2
meas tran latch_up     when v(xdut.latch)=$&half     rise=2
meas tran latch_down   when v(xdut.latch)=$&half     fall=2
meas tran isolate_down when v(xdut.isolate)=$&half   fall=2
meas tran equalize_on  when v(xdut.equalizeb)=$&half fall=2
meas tran equalize_off when v(xdut.equalizeb)=$&half rise=2

* a crossing in the wrong cycle voids the run
let isolate_up_ns   = (isolate_up - rising) * 1e9
let latch_up_ns     = (latch_up - rising) * 1e9
let latch_down_ns   = (latch_down - falling) * 1e9
let isolate_down_ns = (isolate_down - falling) * 1e9
let equalize_on_ns  = (equalize_on - falling) * 1e9
let equalize_off_ns = (equalize_off - falling) * 1e9
set voided = 0
foreach name isolate_up latch_up latch_down isolate_down equalize_on equalize_off
  let value = {$name}_ns
  if value <= 0
    echo "phases: $name before its edge"
    set voided = 1
  end
  if value >= 15
    echo "phases: $name more than 15 ns after its edge"
    set voided = 1
  end
end
if $voided = 0
  foreach name isolate_up latch_up latch_down isolate_down equalize_on equalize_off
    let value = {$name}_ns
    echo "{$name}_ns = $&value"
  end
end
.endc
.end
