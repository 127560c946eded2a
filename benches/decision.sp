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
set worst = 0
set voided = 0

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

  * threshold with a neutral history, one LSB either side, to 43 uV
  let value = $ideal - $lsb
  set low_end = "$&value"
  let value = $ideal + $lsb
  set high_end = "$&value"
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    let middle = ($low_end + $high_end) / 2
    set middle = "$&middle"
    alter vdiff dc = $&middle
    tran 50p 3.5n 0 15p
    let decided = v(xdut.xp)[length(v(xdut.xp)) - 1] - v(xdut.xn)[length(v(xdut.xn)) - 1]
    if decided > 0
      set high_end = $middle
    else
      set low_end = $middle
    end
    destroy all
  end
  let value = ($low_end + $high_end) / 2
  set threshold = "$&value"

  * 1 mV beyond the threshold, after an opposite full-scale decision;
  * the input moves at the falling edge with a 5 ns ramp
  foreach sign 1 -1
    let finish = $threshold + $sign * 0.001
    let away   = -$sign * 0.7 - finish
    let fall   = $period / 2 + 1n
    let ramp   = fall + 5n
    alter vdiff dc = $&finish
    alter @vstep[pwl] = [ 0 $&away $&fall $&away $&ramp 0 ]
    let stop = 0.95n + 2 * $period - 0.5n
    set stop = "$&stop"
    tran 50p $stop 0 10p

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

if $voided = 0
  echo "decision_ns = $worst"
end
.endc
.end
