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
* as shell variables and turned back into vectors where needed.
op
let value = v(common)
set common = "$&value"
let value = v(lsb)
set lsb = "$&value"
let value = v(top)
set top = "$&value"
let value = v(bottom)
set bottom = "$&value"
let value = v(period)
set period = "$&value"
let value = 0.95n + $period + 3.5n
set stop = "$&value"
let value = $period / 2 + 1n
set fall = "$&value"
let value = $fall + 5n
set ramp = "$&value"
set worst = 0
set voided = 0

* Each threshold is bisected with two cycles a step: the first holds
* the history, the second, whose StrongARM outputs are read at the
* end, the input under test. The neutral history is the same input in
* both cycles, bisected within 5 mV of the ideal threshold in ten
* steps; the full-scale histories are bisected within 1 mV of the
* neutral threshold in eight. A result at the edge of its bracket
* voids the run instead of being clamped. A maximum step of 50 ps
* read a 0.9 mV shift at ff_cold where 25 and 10 ps read none, so the
* step stays at 25 ps.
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

  foreach history 0 0.7 -0.7
    if $history = 0
      let value = $ideal - 0.005
      set low_end = "$&value"
      let value = $ideal + 0.005
      set high_end = "$&value"
    else
      let value = $neutral - 0.001
      set low_end = "$&value"
      let value = $neutral + 0.001
      set high_end = "$&value"
    end
    set steps = ( 1 2 3 4 5 6 7 8 9 10 )
    if $history <> 0
      set steps = ( 1 2 3 4 5 6 7 8 )
    end
    foreach step $steps
      let middle = ($low_end + $high_end) / 2
      set middle = "$&middle"
      alter vdiff dc = $&middle
      let away = $history - $middle
      if $history = 0
        let away = 0
      end
      alter @vstep[pwl] = [ 0 $&away $fall $&away $ramp 0 ]
      tran 50p $stop 0 25p
      let decided = v(xdut.xp)[length(v(xdut.xp)) - 1] - v(xdut.xn)[length(v(xdut.xn)) - 1]
      if decided > 0
        set high_end = $middle
      else
        set low_end = $middle
      end
      destroy all
    end
    let threshold = ($low_end + $high_end) / 2
    let margin = ($high_end - $low_end) * 2000
    if $history = 0
      set neutral = "$&threshold"
      let shift = abs(threshold - $ideal) * 1000
      if shift > 5 - margin
        echo "history: case $case neutral threshold at the edge of its bracket"
        set voided = 1
      end
    else
      let shift = abs(threshold - $neutral) * 1000
      if shift > 1 - margin
        echo "history: case $case history $history at the edge of its bracket"
        set voided = 1
      else
        echo "history: case $case history $history shift $&shift mV"
        if shift > $worst
          set worst = "$&shift"
        end
      end
    end
  end
end

if $voided = 0
  echo "history_mv = $worst"
end
.endc
.end
