LISFA comparator decision time at 1 mV overdrive
* ──────────────────────────────────────────────────────────────
* decision.sp   recovery from an opposite full-scale decision
* ──────────────────────────────────────────────────────────────

.param tap_top    = {vrefn + 15 * (vrefp - vrefn) / 16}
.param tap_bottom = {vrefn + (vrefp - vrefn) / 16}
.param period     = {1 / fclk}

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0
ibias    vdd     ibias  10u
xbias    ibias   vbp  vcmo  vdd  vss  lisfa_bias

* corner values read back in the control script
vlsb     lsb     0   {lsb}
vtop     top     0   {tap_top}
vbottom  bottom  0   {tap_bottom}
vperiod  period  0   {period}

* inputs about the common mode, apart by vdiff plus vstep; the step
* source carries the full-scale history and is zero otherwise
vcommon  common  0   {vcm}
vdiff    diff    step  0
vstep    step    0   0
einp     vinp    common  diff  0   0.5
einn     vinn    common  diff  0  -0.5

* references and clock; the first rising edge is at 1 ns
vrefp    refp    0   {vcm}
vrefn    refn    0   {vcm}
vclk     clk     0   pulse(0 {vdd} 0.95n 100p 100p {period / 2 - 100p} {period})

xclock   clk     latch  isolate  equalizeb  vdd  vss  lisfa_clock
xdut     vinp vinn refp refn latch isolate equalizeb ibias vbp vcmo out outb vdd vss  lisfa_comparator
cout     out     0   20f
coutb    outb    0   20f

.control
set num_threads=1

* Each tran opens a new plot, so values that must outlive it are kept
* as shell variables and turned back into vectors where needed.
op
let value = v(common)
set common = "$&value"
let value = v(lsb)
set lsb = "$&value"
let value = v(vdd)
set supply = "$&value"
let value = v(top)
set top = "$&value"
let value = v(bottom)
set bottom = "$&value"
let value = v(period)
set period = "$&value"
let value = 0.95n + $period + 2.5n
set search_stop = "$&value"
set worst      = 0
set voided     = 0
set transients = 0
set mid_found  = 0
set slope      = 0

* references at mid scale, then at the +7 LSB pair
foreach case 0 1
  if $case = 0
    set ideal = 0
    alter vrefp dc = $common
    alter vrefn dc = $common
  else
    let value = 7 * $lsb
    set ideal = "$&value"
    alter vrefp dc = $top
    alter vrefn dc = $bottom
  end

  * first trial at the ideal, or at the mid-scale threshold for the top
  * pair, which then also takes the slope of the mid-scale search
  set centre = $ideal
  set reach  = 0.003125
  if $case = 1
    if $mid_found = 1
      let value = $ideal + $mid_shift
      set centre = "$&value"
      set reach  = 0.000375
    else
      set slope = 0
    end
  end

  set trial        = $centre
  set low_known    = 0
  set high_known   = 0
  set low_end      = 0
  set high_end     = 0
  set low_level    = 0
  set high_level   = 0
  set width_before = 1
  set width_last   = 1
  set trials       = 0
  set found        = 0
  set beyond       = 0

  * Threshold with a neutral history, to under 50 uV: each trial is a
  * transient of two cycles at the input under test, and the
  * StrongARM's XP - XN 2.5 ns after the second rising CLK edge is the
  * spread, whose sign is the decision. The spread nears the supply as
  * a tanh does, so atanh(spread / VDD), the level, is close to linear
  * in the input over several millivolts. A trial from an operating
  * point alone, with no cycle before it, put the threshold of the
  * extracted comparator 1.7 mV above the clocked one at tt, since the
  * clocked preamplifier decides at another output common mode.
  while $found = 0
    alter vdiff dc = $trial
    tran 50p $search_stop 0 25p
    let value = v(xdut.xp)[length(time) - 1] - v(xdut.xn)[length(time) - 1]
    set spread = "$&value"
    destroy all
    let ratio = $spread / $supply
    if ratio > 0.999
      let ratio = 0.999
    end
    if ratio < -0.999
      let ratio = -0.999
    end
    let value = atanh(ratio)
    set level = "$&value"
    let value = $transients + 1
    set transients = "$&value"
    let value = $trials + 1
    set trials = "$&value"

    let value = $spread
    if value > 0
      set high_end    = $trial
      set high_level  = $level
      set high_known  = 1
      set moved       = 1
    else
      set low_end     = $trial
      set low_level   = $level
      set low_known   = 1
      set moved       = 0
    end

    * a search still open after 40 trials ends without a threshold
    set bracketed = 0
    if $low_known = 1
      if $high_known = 1
        set bracketed = 1
      end
    end
    if $trials >= 40
      set found     = 1
      set beyond    = 1
      set bracketed = 2
    end

    * Bracket: done under 50 uV. Otherwise the next trial lies 10 uV
    * past the zero of the straight line through both edges' levels,
    * on the side of the edge that did not just move. A bracket not
    * halved in two trials is bisected instead.
    if $bracketed = 1
      let width = $high_end - $low_end
      if width < 50u
        set found = 1
      else
        let value = ($high_level - $low_level) / width
        set slope = "$&value"
        let next = ($low_end + $high_end) / 2
        if width <= $width_before / 2
          let next = $low_end + width * $low_level / ($low_level - $high_level)
          if $moved = 0
            let next = next + 10u
          else
            let next = next - 10u
          end
          if next < $low_end + width / 64
            let next = $low_end + width / 64
          end
          if next > $high_end - width / 64
            let next = $high_end - width / 64
          end
        end
        set trial        = "$&next"
        set width_before = $width_last
        set width_last   = "$&width"
      end
    end

    * One side only: the next trial lies 10 uV past the zero estimated
    * from the slope once, else one reach further out, the reach
    * doubling each time, and never beyond one LSB from the ideal
    if $bracketed = 0
      let side = 1
      if $high_known = 1
        let side = -1
      end
      let estimated = 0
      let value = $slope
      if value > 0
        let next      = $trial - $level / $slope + side * 10u
        let estimated = 1
      end
      set slope = 0
      if estimated = 0
        let next  = $trial + side * $reach
        let value = 2 * $reach
        set reach = "$&value"
      end
      if side * (next - $trial) < 10u
        let next = $trial + side * 10u
      end
      if side * (next - $ideal) > $lsb
        let next = $ideal + side * $lsb
      end
      let value = side * ($trial - $ideal)
      if value >= $lsb * 0.999999
        set found  = 1
        set beyond = 1
      end
      set trial = "$&next"
    end
  end

  * a threshold not found voids the run
  set mid_found = 0
  if $beyond = 1
    echo "decision: case $case threshold not found within one LSB in $trials transients"
    set voided = 1
  else
    set mid_found = 1
    let value = ($low_end + $high_end) / 2
    set threshold = "$&value"
    let value = $threshold - $ideal
    set mid_shift = "$&value"
    let value = $mid_shift * 1000
    echo "decision: case $case threshold $&value mV from the ideal in $trials transients"
  end

  * 1 mV beyond the threshold, after an opposite full-scale decision;
  * the input moves at the falling edge with a 5 ns ramp. A maximum
  * step of 25 ps reads the delay about 11 ps later than 10 ps does,
  * from the clock and latch edges, at 40% of the cost: 1.5% of the
  * schematic's 0.8 ns at tt, 0.1% of the extracted comparator's 2.1 ns.
  if $beyond = 0
    foreach sign 1 -1
      let finish = $threshold + $sign * 0.001
      let away   = -$sign * 0.7 - finish
      let fall   = $period / 2 + 1n
      let ramp   = fall + 5n
      alter vdiff dc = $&finish
      alter @vstep[pwl] = [ 0 $&away $&fall $&away $&ramp 0 ]
      let stop = 0.95n + 2 * $period - 0.5n
      set stop = "$&stop"
      tran 50p $stop 0 25p
      let value = $transients + 1
      set transients = "$&value"

      * the last crossing of OUT after the second rising edge counts,
      * and only if OUT and OUTB settle correct and complementary
      let edge = 0.95n + $period + 50p
      set edge = "$&edge"
      meas tran crossing when v(out)=$supply/2 cross=last
      let high = v(out)[length(v(out)) - 1] / $supply
      let low  = v(outb)[length(v(outb)) - 1] / $supply
      if $sign = -1
        let high = v(outb)[length(v(outb)) - 1] / $supply
        let low  = v(out)[length(v(out)) - 1] / $supply
      end
      let correct = 0
      if high > 0.9
        if low < 0.1
          if crossing > $edge
            let correct = 1
          end
        end
      end
      if correct = 1
        let delay = (crossing - $edge) * 1e9
        echo "decision: case $case sign $sign delay $&delay ns"
        if delay > $worst
          set worst = "$&delay"
        end
      else
        echo "decision: case $case sign $sign wrong or missing"
        set voided = 1
      end
      destroy all
      alter @vstep[pwl] = [ 0 0 1 0 ]
    end
  end
end

echo "decision: $transients transients"
if $voided = 0
  echo "decision_ns = $worst"
end
.endc
.end
