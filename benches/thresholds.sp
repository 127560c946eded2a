LISFA flash thresholds by bisection from seeded brackets
* ──────────────────────────────────────────────────────────────
* thresholds.sp   seeded bisection of every comparator threshold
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
* gives vdiff a staircase: cycle n holds the trial level of the n-th
* comparator in the transient and steps to the next at the falling
* edge with a 5 ns ramp. The operating point takes the dc value, which
* is set to the first level.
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
* fifth less time.

.control
set num_threads=1

* corner values
let value = @vperiod[dc]
set period = "$&value"
let value = @vlsb[dc]
set lsb = "$&value"
let value = @vsupply[dc]
set supply = "$&value"
set ramp = 5e-9

* Each analysis opens a plot of its own, so the search is kept in a
* plot made for it; its vectors are indexed by comparator, 1 to 15.
setplot new
set keep = $curplot
let ideal      = (vector(16) - 8) * $lsb
let seed       = ideal
let low        = ideal
let high       = ideal
let low_moved  = vector(16) * 0
let high_moved = vector(16) * 0
let reseeded   = vector(16) * 0
let searching  = vector(16) * 0
let above      = vector(16) * 0
let trial      = ideal
let rises      = vector(16) * 0
let falls      = vector(16) * 0
let turn       = vector(16) * 0
let staircase  = vector(40) * 0
let cycles     = 0
set transients = 0
set voided     = 0

* ── seeds ─────────────────────────────────────────────────────
* One operating point at comparator 1's ideal threshold. Comparator
* k's seed is the difference of its own taps, TAP k minus TAP 16-k.
* A tap missing from the netlist leaves its placeholder, which voids
* the run.
let value = ideal[1]
alter vdiff dc = $&value
op
set run = $curplot
let tap = vector(17) * 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let voltage = -1000
  let voltage = v(xdut.tap$k)
  if voltage eq -1000
    echo "thresholds: no tap $k to read"
    set voided = 1
  end
  let tap[$k] = voltage
end
let taps = vector(16) * 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let taps[$k] = tap[$k] - tap[16 - $k]
end
let {$keep}.seed = taps
setplot $keep
destroy $run

* Trial levels reach the source as six significant digits, so every
* level is rounded to 1 uV here and the brackets hold what was applied.
let seed = floor(seed * 1e6 + 0.5) / 1e6
let low  = floor((seed - $lsb / 16) * 1e6 + 0.5) / 1e6
let high = floor((seed + $lsb / 16) * 1e6 + 0.5) / 1e6
let trial = seed

* ── search ────────────────────────────────────────────────────
* Five rounds. Round 1 halves the seeded brackets three times. Round 2
* tries once each edge that never moved; a comparator whose edge fails
* is re-seeded in round 3 from one staircase in 1/2 LSB steps over full
* scale, where it must turn from low to high exactly once. Round 4
* halves the re-seeded brackets five times, and round 5 tries their
* edges that never moved. A run that is voided stops searching.
set round = 1
while $round < 6
  set halvings = 1
  if $round = 1
    set halvings = 3
  end
  if $round = 4
    set halvings = 5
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
      let searching = reseeded
    end
    if $round = 4
      let searching = reseeded
    end
    if $round = 5
      let searching = reseeded and ((low_moved eq 0) or (high_moved eq 0))
    end
    if $voided = 1
      let searching = vector(16) * 0
    end
    let searching[0] = 0
    let level = floor((low + high) / 2 * 1e6 + 0.5) / 1e6
    if $round = 2
      let level = (low_moved eq 0) * low + (low_moved ne 0) * high
    end
    if $round = 5
      let level = (low_moved eq 0) * low + (low_moved ne 0) * high
    end
    let trial = searching * level + (1 - searching) * trial

    * levels of the cycles, one a comparator or the full-scale staircase
    let count    = 0
    let position = vector(16) * 0
    if vecmax(searching) gt 0
      if $round = 3
        let count = 33
        let staircase = (vector(40) / 2 - 8.5) * $lsb
      else
        foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          if searching[$k] gt 0
            let count = count + 1
            let staircase[count] = trial[$k]
            let position[$k] = count
          end
        end
      end
    end

    if count gt 0
      * staircase, stepping at the falling edges
      let value = staircase[1]
      set pwl = "0 $&value"
      let n = 2
      while n le count
        let edge   = (n - 1) * $period
        let ended  = edge + $ramp
        let before = staircase[n - 1]
        let after  = staircase[n]
        set pwl = "$pwl $&edge $&before $&ended $&after"
        let n = n + 1
      end
      alter vdiff pwl = [ $pwl ]
      let value = staircase[1]
      alter vdiff dc = $&value
      let cycles = cycles + count + 0.5
      let value = (count + 0.5) * $period
      set stop = "$&value"
      set count = "$&count"
      tran 2n $stop
      set run = $curplot
      let value = $transients + 1
      set transients = "$&value"

      let finish = time[length(time) - 1]
      if finish lt $stop * 0.999999
        echo "thresholds: transient stopped at $&finish s"
        set voided = 1
      end

      * Comparator k's output is read 1 ns before the rising edge after
      * its own cycle, or after every cycle of the full-scale staircase.
      * An output missing from the netlist leaves the placeholder, which
      * voids the run.
      let rising  = vector(16) * 0
      let falling = vector(16) * 0
      let turned  = vector(16) * 0
      let decided = vector(16) * 0
      let n = 0
      while n lt $count
        let n = n + 1
        let read = (n + 0.5) * $period - 1e-9
        let previous = decided
        foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          let cycle = {$keep}.position[$k]
          if ($round = 3) or (cycle eq n)
            if $voided = 0
              let held = -1000
              meas tran held find v(d$k) at=$&read
              if held eq -1000
                echo "thresholds: no output d$k to read"
                set voided = 1
              end
              let decided[$k] = held gt $supply / 2
            end
          end
        end

        * the full-scale staircase counts every comparator's turns
        if ($round = 3) and (n gt 1)
          let change  = decided - previous
          let rising  = rising + (change gt 0)
          let falling = falling + (change lt 0)
          let turned  = (change gt 0) * n + (change le 0) * turned
        end
      end
      let {$keep}.above = decided
      let {$keep}.rises = rising
      let {$keep}.falls = falling
      let {$keep}.turn  = turned
      setplot $keep
      destroy $run

      if $voided = 0
        * bisection
        if ($round = 1) or ($round = 4)
          let higher     = searching * above
          let lower      = searching * (1 - above)
          let high       = higher * trial + (1 - higher) * high
          let low        = lower * trial + (1 - lower) * low
          let high_moved = high_moved or higher
          let low_moved  = low_moved or lower
        end

        * edge trials
        if ($round = 2) or ($round = 5)
          let holds      = searching * (((low_moved eq 0) and (above eq 0)) or ((low_moved ne 0) and (above ne 0)))
          let fails      = searching - holds
          let low_moved  = low_moved or holds
          let high_moved = high_moved or holds
          foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
            if fails[$k] gt 0
              let lower  = low[$k] * 1000
              let higher = high[$k] * 1000
              if $round = 2
                echo "thresholds: comparator $k lies outside its seeded bracket, $&lower to $&higher mV; re-seeded"
              else
                let value = trial[$k] * 1000
                echo "thresholds: comparator $k decides at $&value mV against its staircase; no threshold"
                set voided = 1
              end
            end
          end
          if $round = 2
            let reseeded = fails
          end
        end

        * A re-seeded comparator that never turns, or turns back, within
        * full scale has no threshold the bench can trust.
        if $round = 3
          let single = searching * (rises eq 1) * (falls eq 0)
          foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
            if searching[$k] gt 0
              if single[$k] gt 0
                let lower  = ((turn[$k] - 1) / 2 - 8.5) * $lsb * 1000
                let higher = (turn[$k] / 2 - 8.5) * $lsb * 1000
                echo "thresholds: comparator $k turns between $&lower and $&higher mV"
              else
                let value = rises[$k] + falls[$k]
                if value eq 0
                  echo "thresholds: comparator $k does not turn inside full scale; no threshold"
                else
                  let up   = rises[$k]
                  let down = falls[$k]
                  echo "thresholds: comparator $k rises $&up and falls $&down times in the staircase; no threshold"
                end
                set voided = 1
              end
            end
          end
          let edge       = floor(((turn - 1) / 2 - 8.5) * $lsb * 1e6 + 0.5) / 1e6
          let low        = single * edge + (1 - single) * low
          let high       = single * floor((edge + $lsb / 2) * 1e6 + 0.5) / 1e6 + (1 - single) * high
          let low_moved  = (1 - searching) * low_moved
          let high_moved = (1 - searching) * high_moved
        end
      end
    end
  end
  let value = $round + 1
  set round = "$&value"
end

* ── thresholds ────────────────────────────────────────────────
* A comparator without a threshold prints none, which voids the
* linearity figures.
let threshold = (low + high) / 2 * 1000
echo "thresholds: $&cycles cycles in $transients transients"
set list = ""
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if reseeded[$k] gt 0
    set list = "$list $k"
  end
end
if vecmax(reseeded) gt 0
  echo "thresholds: re-seeded comparators$list"
else
  echo "thresholds: no comparator re-seeded"
end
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
