LISFA clocked comparator offset at mid-scale and +7 LSB references
* ──────────────────────────────────────────────────────────────
* offset.sp   clocked threshold search of one mismatch sample
* ──────────────────────────────────────────────────────────────

.param period  = {1 / fclk}
.param first   = {period / 2}
.param ramp    = 5n

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0
ibias    vdd     ibias  10u
xbias    ibias   vbp  vcmo  vdd  vss  lisfa_bias

* corner values read back in the control script
vperiod  period  0   {period}
vlsb     lsb     0   {lsb}

* ladder between the references, as in the flash
vrefp    tap16   0   {vrefp}
vrefn    tap0    0   {vrefn}
xladder  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+        tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss  lisfa_ladder

* The comparator's references are taps 8 and 8 in the mid-scale
* search, and taps 15 and 1 in the +7 LSB search.
rrefp_mid  refp  tap8   1
rrefn_mid  refn  tap8   1
rrefp_top  refp  tap15  1e12
rrefn_top  refn  tap1   1e12

* clock, rising at n - 1/2 periods and falling at n periods
vclk     clk     0   pulse(0 {vdd} {first - 50p} 100p 100p {period / 2 - 100p} {period})
xclock   clk     latch  isolate  equalizeb  vdd  vss  lisfa_clock

* Pin load of the other fourteen comparators of the flash and its
* column wiring on the clock lines. One extracted comparator takes
* 26.0, 26.5 and 18.5 fF of LATCH, ISOLATE and EQUALIZEB charge per
* rising edge at ss_hot and at ff_cold alike (charge over VDD, within
* 2%); the column adds 2, 5 and 1 fF. The bias nets carry this
* comparator alone: the other fourteen kick them in phase with it, which
* their pin capacitance alone would not show.
cload_latch     latch      0   366f
cload_isolate   isolate    0   376f
cload_equalize  equalizeb  0   260f

* Ramp windows of 5 ns after each falling edge, of unit area per
* ramp; the trial input moves only inside them.
vwindow  window  0   pulse(0 1 {period - 10p} 10p 10p {ramp - 10p} {period})

* Successive approximation. Falling edge n applies the decision of
* rising edge n - 1, from edge 2 up to edge v(final): a step of
* v(step) at edge 2, halving at each edge after. Rising edge 0 is a
* first decision at the starting input, and is not used.
vstep    step    0   64m
vfinal   final   0   11

* trial input in volts, as the charge on 1 F
ctrial   trial   0   1
rtrial   trial   0   1e12
btrial   0   trial   i = v(window) / {ramp} * (v(edge) >= 2 && v(edge) <= v(final)
+                        ? -v(sense) * v(step) * pow(2, 2 - v(edge)) : 0)
bedge    edge    0   v = floor(time / {period} + 0.25)
bsense   sense   0   v = tanh((v(out) - v(vdd) / 2) * 100)

* inputs about the common mode, apart by the start plus the trial
vcommon  common  0   {vcm}
vstart   start   0   0
btrial_input  difference  0  v = v(start) + v(trial)
einp     vinp    common  difference  0   0.5
einn     vinn    common  difference  0  -0.5

* comparator under test
xdut     vinp vinn refp refn latch isolate equalizeb ibias vbp vcmo out outb vdd vss  lisfa_comparator
cout     out     0   20f
coutb    outb    0   20f

* Direct Newton iteration failed on most operating points at every
* corner tried, so the transient starts at once with gmin stepping.
.option noopiter gminfactor=5

.control
set num_threads=1

* corner values
let value = @vperiod[dc]
set period = "$&value"
let value = @vlsb[dc]
set lsb = "$&value"
let value = @vdd[dc]
set supply = "$&value"

set cycles = 0
set voided = 0
set mid_found = 0

* case 0: mid-scale, ten decisions of 64 mV down to 0.125 mV from the
* ideal; case 1: the +7 LSB pair, eight decisions of 16 mV down to
* 0.125 mV from the mid-scale threshold plus 7 LSB
foreach case 0 1
  if $case = 0
    set final = 11
    set step  = 0.064
    let value = 0
  else
    set final = 9
    set step  = 0.016
    let value = $mid_found + 7 * $lsb
    alter rrefp_mid = 1e12
    alter rrefn_mid = 1e12
    alter rrefp_top = 1
    alter rrefn_top = 1
  end
  set start = "$&value"
  alter vstep  dc = $step
  alter vfinal dc = $final
  alter vstart dc = $start
  let finish = $final * $period
  tran 0.5n $&finish

  * a transient that stopped early has lost decisions
  let reached = time[length(time) - 1]
  let value = $cycles + reached / $period
  set cycles = "$&value"
  if reached < finish * 0.999999
    echo "offset: case $case stopped at $&reached s"
    set voided = 1
  end

  * Each decision applied must be a full logic level at the falling
  * edge that applies it, and the last one at the end.
  let edge = 2
  while edge <= $final
    let moment = edge * $period - 0.5n
    meas tran level find v(out) at=$&moment
    if level > 0.1 * $supply
      if level < 0.9 * $supply
        echo "offset: case $case no decision before edge $&edge, OUT at $&level V"
        set voided = 1
      end
    end
    let edge = edge + 1
  end

  * The threshold is the last trial moved by the last decision, one
  * step of 0.125 mV. It is read against the references just before
  * the last rising edge.
  let moment = $final * $period - 0.5n
  meas tran last_trial find v(trial) at=$&moment
  meas tran last_sense find v(sense) at=$&moment
  let moment = ($final - 0.5) * $period - 0.2n
  meas tran pair_p find v(refp) at=$&moment
  meas tran pair_n find v(refn) at=$&moment
  let last_step = $step * 2 ^ (2 - $final)
  let reach     = $step * 2 - last_step
  let moved     = last_trial - last_sense * last_step
  let found     = $start + moved
  let offset    = (found - (pair_p - pair_n)) * 1000
  echo "offset: case $case threshold $&found V, reference pair $&pair_p $&pair_n V"

  * Mid-scale: the search reaches 127.9 mV, and a threshold beyond one
  * LSB is left unprinted. +7 LSB: a threshold at the edge of the
  * 31.9 mV search is left unprinted.
  if $voided = 0
    if $case = 0
      if abs(found) < $lsb
        set mid_found = "$&found"
        echo "mid_mv = $&offset"
      else
        echo "offset: mid-scale threshold outside one LSB"
      end
    else
      if abs(moved) < reach - last_step
        echo "top_mv = $&offset"
      else
        echo "offset: +7 LSB threshold at the edge of the search"
      end
    end
  end
  destroy all
end

echo "offset: $cycles cycles"
.endc
.end
