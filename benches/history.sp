LISFA comparator threshold after a full-scale history
* ──────────────────────────────────────────────────────────────
* history.sp   threshold shift left by an opposite full-scale input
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
* source holds the history for the first cycle and is zero after it
vcommon  common  0   {vcm}
vdiff    diff    step  0
vstep    step    0   0
einp     vinp    common  diff  0   0.5
einn     vinn    common  diff  0  -0.5

* references and clock; the rising edges are at 0.95 ns and one
* period later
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
* as shell variables, or as vectors of the constants plot, which
* destroy all keeps.
setplot const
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
let value = @vperiod[dc]
set period = "$&value"
let value = 0.95n + $period + 3.5n
set stop = "$&value"
let value = $period / 2 + 1n
set fall = "$&value"
let value = $fall + 5n
set ramp = "$&value"
let value = 0.95n + $period + 50p
set edge = "$&value"

* widest final bracket and the step past an estimated zero
set goal = 2u
set past = 0.4u
set worst       = 0
set voided      = 0
set transients  = 0
set mid_found   = 0
set mid_neutral = 0
set top_found   = 0
set top_neutral = 0

* reads after the second rising CLK edge, their spreads over VDD for
* the last trial and for both bracket edges, and the slope of the
* level at each read
compose after values 0.4n 0.6n 0.8n 1.0n 1.3n 1.6n 2.0n 2.5n 3.0n
set reads = ( 0 1 2 3 4 5 6 7 8 )
let ratios      = after * 0
let low_ratios  = after * 0
let high_ratios = after * 0
let slopes      = after * 0

* Trials are kept as the input less the ideal, since a shell variable
* holds six digits, which at the top pair would be 1 uV. The neutral
* history is the input under test in both cycles. Its search starts
* at the ideal with a first reach of 3.125 mV, or for the top pair at
* the mid-scale threshold with 0.375 mV. Each full-scale history
* starts at the neutral threshold of its pair, which is also the
* centre of its one-LSB limit, with 10 uV. Each history runs at both
* pairs in turn, so that the top pair starts from the slopes of the
* same history.
foreach history 0 0.7 -0.7
  foreach case 0 1
    if $case = 0
      set ideal = 0
      alter vrefp dc = $common
      alter vrefn dc = $common
      set search  = $mid_found
      set neutral = $mid_neutral
    else
      let value = 7 * $lsb
      set ideal = "$&value"
      alter vrefp dc = $top
      alter vrefn dc = $bottom
      set search  = $top_found
      set neutral = $top_neutral
    end
    if $history = 0
      set search = 1
      set centre = 0
      set anchor = 0
      set reach  = 0.003125
      if $case = 1
        if $mid_found = 1
          set centre = $mid_neutral
          set reach  = 0.000375
        end
      end
    else
      set centre = $neutral
      set anchor = $neutral
      set reach  = 10u
    end

    set trial        = $centre
    set low_known    = 0
    set high_known   = 0
    set low_end      = 0
    set high_end     = 0
    set width_before = 1
    set width_last   = 1
    set trials       = 0
    set estimated    = 0
    set found        = 0
    set beyond       = 0
    set stalled      = 0
    if $search = 0
      set found = 1
    end

    * Each trial is two cycles: the first holds the history, the
    * second the input under test. The sign of the StrongARM's spread
    * XP - XN at the end, 3.5 ns after the second rising CLK edge, is
    * the decision. The spreads at the reads before it give the levels,
    * atanh(spread / VDD), which are close to linear in the input while
    * the spread is under about 0.8 VDD. The StrongARM regenerates
    * several times faster at ff_hot than at ss_cold, and slower again
    * when extracted, so no single read stays in that range everywhere.
    * A maximum step of 50 ps read a 0.9 mV shift at ff_cold where 25
    * and 10 ps read none, so the step stays at 25 ps.
    while $found = 0
      let value = $ideal + $trial
      alter vdiff dc = value
      let away = $history - value
      if $history = 0
        let away = 0
      end
      alter @vstep[pwl] = [ 0 $&away $fall $&away $ramp 0 ]
      tran 50p $stop 0 25p
      let spread = v(xdut.xp) - v(xdut.xn)
      foreach k $reads
        let at     = $edge + after[$k]
        let before = floor(mean(time lt at) * length(time) + 0.5) - 1
        let last   = before + 1
        let value  = spread[before] + (spread[last] - spread[before]) * (at - time[before]) / (time[last] - time[before])
        let ratios[$k] = value / $supply
      end

      * a spread that cannot be read decides low throughout, so that
      * the search ends outside its bracket
      let value = 0
      let value = spread[length(spread) - 1]
      set decided = "$&value"
      destroy all
      let value = $transients + 1
      set transients = "$&value"
      let value = $trials + 1
      set trials = "$&value"

      let value = $decided
      if value > 0
        set high_end   = $trial
        let high_ratios = ratios
        set high_known = 1
        set moved      = 1
      else
        set low_end    = $trial
        let low_ratios = ratios
        set low_known  = 1
        set moved      = 0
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

      * Bracket: the slope is taken at every read where both edges
      * are signed as decided and under 0.8 VDD, and the latest such
      * read gives the levels. Done under 2 uV. Otherwise the next
      * trial lies 0.4 uV past the zero of the straight line through
      * both edges' levels, on the side that would close the bracket
      * against the nearer edge, else on the side of the edge that did
      * not just move. No trial lies within 0.2 uV of an edge. A
      * bracket not halved in two trials, or without a read, is
      * bisected instead.
      if $bracketed = 1
        let width = $high_end - $low_end
        set pick = -1
        foreach k $reads
          let value = (low_ratios[$k] lt 0) * (low_ratios[$k] gt -0.8) * (high_ratios[$k] gt 0) * (high_ratios[$k] lt 0.8)
          if value > 0
            let slopes[$k] = (atanh(high_ratios[$k]) - atanh(low_ratios[$k])) / width
            set pick = $k
          end
        end
        if width < $goal
          set found = 1
        else
          let next = ($low_end + $high_end) / 2
          if width <= $width_before / 2
            if $pick >= 0
              let low_level  = atanh(low_ratios[$pick])
              let high_level = atanh(high_ratios[$pick])
              let zero  = $low_end + width * low_level / (low_level - high_level)
              let above = 1 - 2 * $moved
              let value = ((zero - $low_end + $past) lt $goal) * ((zero - $low_end) le ($high_end - zero))
              if value > 0
                let above = 1
              end
              let value = (($high_end - zero + $past) lt $goal) * (($high_end - zero) lt (zero - $low_end))
              if value > 0
                let above = -1
              end
              let next = zero + above * $past
              if next < $low_end + $past / 2
                let next = $low_end + $past / 2
              end
              if next > $high_end - $past / 2
                let next = $high_end - $past / 2
              end
            end
          end
          set trial        = "$&next"
          set width_before = $width_last
          set width_last   = "$&width"
        end
      end

      * One side only: the next trial lies 0.4 uV past the zero
      * estimated once from the latest read where the trial is signed
      * as decided, under 0.8 VDD and has a slope, else one reach
      * further out, the reach doubling each time. No trial lies beyond
      * one LSB from the centre of the limit, and a decision there on
      * the same side ends the search.
      if $bracketed = 0
        let side = 1
        if $high_known = 1
          let side = -1
        end
        set pick = -1
        if $estimated = 0
          foreach k $reads
            let value = (side * ratios[$k] lt 0) * (side * ratios[$k] gt -0.8) * (slopes[$k] gt 0)
            if value > 0
              set pick = $k
            end
          end
        end
        if $pick >= 0
          let next = $trial - atanh(ratios[$pick]) / slopes[$pick] + side * $past
          set estimated = 1
        else
          let next  = $trial + side * $reach
          let value = 2 * $reach
          set reach = "$&value"
        end
        if side * (next - $trial) < $past
          let next = $trial + side * $past
        end
        if side * (next - $anchor) > $lsb
          let next = $anchor + side * $lsb
        end
        let value = side * ($trial - $anchor)
        if value >= $lsb * 0.999999
          set found  = 1
          set beyond = 1
        end
        set trial = "$&next"
      end
    end

    * threshold and shift; a threshold not found voids the run
    if $search = 0
      echo "history: case $case history $history not run without a neutral threshold"
    end
    if $search = 1
      if $stalled = 1
        set beyond = 1
        echo "history: case $case history $history not bracketed to 2 uV in $trials transients"
      else
        if $beyond = 1
          echo "history: case $case history $history threshold outside the bracket of one LSB"
        end
      end
      if $beyond = 1
        set voided = 1
      else
        let threshold = ($low_end + $high_end) / 2
        let offset    = threshold * 1000
        echo "history: case $case history $history offset $&offset mV in $trials transients"
        if $history = 0
          if $case = 0
            set mid_neutral = "$&threshold"
            set mid_found   = 1
          else
            set top_neutral = "$&threshold"
            set top_found   = 1
          end
        else
          let shift = abs(threshold - $neutral) * 1000
          echo "history: case $case history $history shift $&shift mV"
          if shift > $worst
            set worst = "$&shift"
          end
        end
      end
    end
  end
end

echo "history: $transients transients"
if $voided = 0
  echo "history_mv = $worst"
end
.endc
.end
