LISFA flash thresholds by bisection of all fifteen comparators together
* ──────────────────────────────────────────────────────────────
* thresholds.sp   bisection of every comparator threshold
* ──────────────────────────────────────────────────────────────

.param period = {1 / fclk}
.param first  = {period / 2}

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0
ibias    vdd     ibias  10u

* corner values read back in the control script
vperiod  period  0   {period}
vlsb     lsb     0   {lsb}
vsupply  supply  0   {vdd}

* references
vrefp    refp    0   {vrefp}
vrefn    refn    0   {vrefn}

* clock, rising at k - 1/2 periods and falling at k periods
vclk     clk     0   pulse(0 {vdd} {first - 50p} 100p 100p {period / 2 - 100p} {period})

* Inputs about the common mode, apart by v(diff). The control script
* gives vdiff a staircase: cycle k holds comparator k's trial level
* and steps to the next at the falling edge with a 5 ns ramp. The
* operating point takes the dc value, which is set to the first level.
vcommon  common  0   {vcm}
vdiff    diff    0   0
einp     vinp    common  diff  0   0.5
einn     vinn    common  diff  0  -0.5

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

* A 2 ns largest step gave the same thresholds at tt as 0.5 ns, in a
* fifth less time; KLU another sixth less.
.option klu

.control
set num_threads=1

* corner values
let value = @vperiod[dc]
set period = "$&value"
let value = @vlsb[dc]
set lsb = "$&value"
let value = @vsupply[dc]
set supply = "$&value"
let value = 15.5 * $period
set stop = "$&value"
set ramp = 5e-9

* Each tran opens a plot of its own, so the search is kept in a plot
* made for it; its vectors are indexed by comparator, 1 to 15.
setplot new
set keep = $curplot
let ideal      = (vector(16) - 8) * $lsb
let low        = ideal - $lsb
let high       = ideal + $lsb
let low_moved  = vector(16) * 0
let high_moved = vector(16) * 0
let widened    = vector(16) * 0
let searching  = vector(16) * 0
let above      = vector(16) * 0
let trial      = ideal
set transients = 0
set voided     = 0

* Three rounds. Round 1 halves the one-LSB brackets seven times.
* Round 2 tries once each edge that never moved: one that holds ends
* the search, one that fails widens the bracket to full scale. Round 3
* halves the widened brackets ten times.
set round = 1
while $round < 4
  set halvings = 7
  if $round = 2
    set halvings = 1
  end
  if $round = 3
    set halvings = 10
  end

  set step = 0
  while $step < $halvings
    let value = $step + 1
    set step = "$&value"

    * comparators in this transient and their trial levels
    if $round = 1
      let searching = vector(16) * 0 + 1
    end
    if $round = 2
      let searching = (low_moved eq 0) or (high_moved eq 0)
    end
    if $round = 3
      let searching = widened
    end
    let searching[0] = 0
    if $round = 2
      let level = (low_moved eq 0) * low + (low_moved ne 0) * high
    else
      let level = (low + high) / 2
    end
    let trial = searching * level + (1 - searching) * trial

    if vecmax(searching) gt 0
      * staircase: cycle k holds trial k, stepping at the falling edges
      let value = trial[1]
      set pwl = "0 $&value"
      foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let edge  = ($k - 1) * $period
        let ended = edge + $ramp
        let held  = trial[$k - 1]
        let next  = trial[$k]
        set pwl = "$pwl $&edge $&held $&ended $&next"
      end
      alter vdiff pwl = [ $pwl ]
      let value = trial[1]
      alter vdiff dc = $&value
      tran 2n $stop
      set run = $curplot
      let value = $transients + 1
      set transients = "$&value"

      let finish = time[length(time) - 1]
      if finish lt $stop * 0.999999
        echo "thresholds: transient stopped at $&finish s"
        set voided = 1
      end

      * comparator k's held output, 1 ns before the next rising edge
      let decided = vector(16) * 0
      foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let read = ($k + 0.5) * $period - 1e-9
        meas tran held find v(d$k) at=$&read
        let decided[$k] = held gt $supply / 2
      end
      let {$keep}.above = decided
      setplot $keep
      destroy $run

      if $round = 2
        let holds   = searching * (((low_moved eq 0) and (above eq 0)) or ((low_moved ne 0) and (above ne 0)))
        let fails   = searching - holds
        let low_moved  = low_moved or holds
        let high_moved = high_moved or holds
        foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          if fails[$k] gt 0
            echo "thresholds: comparator $k lies outside its one-LSB bracket; widened to full scale"
          end
        end
        let low        = fails * (-8 * $lsb) + (1 - fails) * low
        let high       = fails * ( 8 * $lsb) + (1 - fails) * high
        let low_moved  = (1 - fails) * low_moved
        let high_moved = (1 - fails) * high_moved
        let widened    = widened or fails
      else
        let rises      = searching * above
        let falls      = searching * (1 - above)
        let high       = rises * trial + (1 - rises) * high
        let low        = falls * trial + (1 - falls) * low
        let high_moved = high_moved or rises
        let low_moved  = low_moved or falls
      end
    end
  end
  let value = $round + 1
  set round = "$&value"
end

* ── thresholds ────────────────────────────────────────────────
* A widened bracket with an edge that never moved holds a threshold
* at or beyond full scale; it is left unprinted, which voids the
* linearity figures.
let found     = (widened eq 0) or (low_moved and high_moved)
let threshold = (low + high) / 2 * 1000
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if found[$k] eq 0
    echo "thresholds: comparator $k lies at or beyond full scale"
    set voided = 1
  end
end
echo "thresholds: $transients transients of 15 cycles"
if $voided = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = threshold[$k]
    echo "t{$k}_mv = $&value"
  end
else
  echo "thresholds: run voided"
end
.endc
.end
