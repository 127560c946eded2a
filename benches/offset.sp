LISFA comparator offset at mid-scale and +7 LSB references
* ──────────────────────────────────────────────────────────────
* offset.sp   threshold search of one mismatch sample
* ──────────────────────────────────────────────────────────────

.param tap_top    = {vrefn + 15 * (vrefp - vrefn) / 16}
.param tap_bottom = {vrefn + (vrefp - vrefn) / 16}

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0
ibias    vdd     ibias  10u
xbias    ibias   vbp  vcmo  vdd  vss  lisfa_bias

* corner values read back in the control script
vlsb     lsb     0   {lsb}
vtop     top     0   {tap_top}
vbottom  bottom  0   {tap_bottom}

* inputs about the common mode, apart by the difference vdiff
vcommon  common  0   {vcm}
vdiff    diff    0   0
einp     vinp    common  diff  0   0.5
einn     vinn    common  diff  0  -0.5

* references and clock
vrefp    refp    0   {vcm}
vrefn    refn    0   {vcm}
vclk     clk     0   pulse(0 {vdd} 0.1n 100p 100p 10n 40n)

xclock   clk     latch  isolate  equalizeb  vdd  vss  lisfa_clock
xdut     vinp vinn refp refn latch isolate equalizeb ibias vbp vcmo out outb vdd vss  lisfa_comparator
cout     out     0   20f
coutb    outb    0   20f

* Direct Newton iteration failed on most operating points at every
* corner tried, so each transient starts at once with gmin stepping.
.option noopiter gminfactor=5

.control
set num_threads=1

* Each tran opens a new plot, so values that must outlive it are kept
* as shell variables and turned back into vectors where needed.
let value = @vcommon[dc]
set common = "$&value"
let value = @vlsb[dc]
set lsb = "$&value"
let value = @vtop[dc]
set top = "$&value"
let value = @vbottom[dc]
set bottom = "$&value"
let value = @vdd[dc]
set supply = "$&value"
set transients = 0
set mid_found  = 0
set slope      = 0

* case 0 at mid scale, case 1 at the +7 LSB pair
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
  set stalled      = 0

  * Each trial is a transient from a fresh operating point at the input
  * under test, as neutral a history as there is. The StrongARM's XP -
  * XN at 2.3 ns, 2.2 ns after the rising CLK edge, is the spread, and
  * its sign the decision; XN falls first when the input is above the
  * threshold, before the output latch has switched. The spread nears
  * the supply as a tanh does, so atanh(spread / VDD), the level, is
  * close to linear in the input over several millivolts.
  while $found = 0
    alter vdiff dc = $trial
    tran 50p 2.3n 0 50p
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
      set stalled   = 1
      set bracketed = 2
    end

    * Bracket: done under 0.1 mV. Otherwise the next trial lies 20 uV
    * past the zero of the straight line through both edges' levels,
    * on the side of the edge that did not just move, so that a good
    * estimate closes the bracket in two trials. A bracket not halved
    * in two trials is bisected instead.
    if $bracketed = 1
      let width = $high_end - $low_end
      if width < 1e-4
        set found = 1
      else
        let value = ($high_level - $low_level) / width
        set slope = "$&value"
        let next = ($low_end + $high_end) / 2
        if width <= $width_before / 2
          let next = $low_end + width * $low_level / ($low_level - $high_level)
          if $moved = 0
            let next = next + 20u
          else
            let next = next - 20u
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

    * One side only: the next trial lies 20 uV past the zero estimated
    * from the slope once, else one reach further out, the reach
    * doubling each time. No trial lies beyond one LSB from the ideal,
    * and a decision there on the same side ends the search.
    if $bracketed = 0
      let side = 1
      if $high_known = 1
        let side = -1
      end
      let estimated = 0
      let value = $slope
      if value > 0
        let next      = $trial - $level / $slope + side * 20u
        let estimated = 1
      end
      set slope = 0
      if estimated = 0
        let next  = $trial + side * $reach
        let value = 2 * $reach
        set reach = "$&value"
      end
      if side * (next - $trial) < 20u
        let next = $trial + side * 20u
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

  * a threshold beyond one LSB is left unprinted
  if $stalled = 1
    set beyond = 1
    echo "offset: case $case not bracketed to 0.1 mV in $trials transients"
  end
  if $beyond = 0
    let threshold = ($low_end + $high_end) / 2
    let offset    = (threshold - $ideal) * 1000
    if $case = 0
      set mid_found = 1
      let value = threshold - $ideal
      set mid_shift = "$&value"
      echo "mid_mv = $&offset"
    else
      echo "top_mv = $&offset"
    end
  else
    if $stalled = 0
      echo "offset: threshold outside the bracket of one LSB"
    end
  end
end

echo "offset: $transients transients"
.endc
.end
