LISFA comparator offset at mid-scale and +7 LSB references
* ──────────────────────────────────────────────────────────────
* offset.sp   threshold bisection of one mismatch sample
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
vclk     clk     0   pulse(0 {vdd} 0.3n 100p 100p 10n 40n)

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

  * one LSB either side, halved twelve times; the StrongARM's own
  * outputs are read, since XN falls first when the input is above
  * the threshold, before the output latch has switched
  let value = $ideal - $lsb
  set low_end = "$&value"
  let value = $ideal + $lsb
  set high_end = "$&value"
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    let middle = ($low_end + $high_end) / 2
    set middle = "$&middle"
    alter vdiff dc = $&middle
    tran 50p 2.5n 0 25p
    let decided = v(xdut.xp)[length(v(xdut.xp)) - 1] - v(xdut.xn)[length(v(xdut.xn)) - 1]
    if decided > 0
      set high_end = $middle
    else
      set low_end = $middle
    end
    destroy all
  end

  * a threshold at the bracket's edge was clamped; leave it unprinted
  let threshold = ($low_end + $high_end) / 2
  let offset    = (threshold - $ideal) * 1000
  let margin    = ($high_end - $low_end) * 2
  if abs(threshold - $ideal) < $lsb - margin
    if $case = 0
      echo "mid_mv = $&offset"
    else
      echo "top_mv = $&offset"
    end
  else
    echo "offset: threshold outside the bracket of one LSB"
  end
end
.endc
.end
