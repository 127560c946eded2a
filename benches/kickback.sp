LISFA flash kickback onto the ladder taps
* ──────────────────────────────────────────────────────────────
* kickback.sp   ladder tap deviation over held clock periods
* ──────────────────────────────────────────────────────────────

.param period = {1 / fclk}
.param first  = {period / 2}
.param ramp   = 5n

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0
ibias    vdd     ibias  10u

* corner value read back in the control script
vperiod  period  0   {period}

* references
vrefp    refp    0   {vrefp}
vrefn    refn    0   {vrefn}

* clock, rising at n - 1/2 periods and falling at n periods
vclk     clk     0   pulse(0 {vdd} {first - 50p} 100p 100p {period / 2 - 100p} {period})

* Windows from 1 ns before to 15 ns after each rising edge. The
* source's corners also force time points onto the window edges.
vwindow  window  0   pulse(0 1 {first - 1n - 10p} 10p 10p 16n {period})

* Held periods: from falling edge 1, 3 and 5, where the input keeps
* its level, each to the next falling edge.
vheld    held    0   pwl(
+   0                  0   {1 * period - 10p}  0   {1 * period}  1   {2 * period - 10p}  1   {2 * period}  0
+   {3 * period - 10p} 0   {3 * period}        1   {4 * period - 10p}  1   {4 * period}  0
+   {5 * period - 10p} 0   {5 * period}        1   {6 * period - 10p}  1   {6 * period}  0 )

* inputs about the common mode, apart by v(diff)
vcommon  common  0   {vcm}
einp     vinp    common  diff  0   0.5
einn     vinn    common  diff  0  -0.5

* Input sequence. Each row is a falling edge, the level held up to it
* and the level reached 5 ns later, which is settled at the next rising
* edge; the first row is the level of the settled start.
*   edge                 held           ramp end                 settled
vdiff    diff    0   pwl(
+   0                    { 0.5 * lsb}
+   { 1 * period}        { 0.5 * lsb}   { 1 * period + ramp}     { 0.5 * lsb}
+   { 2 * period}        { 0.5 * lsb}   { 2 * period + ramp}     {-0.5 * lsb}
+   { 3 * period}        {-0.5 * lsb}   { 3 * period + ramp}     {-0.5 * lsb}
+   { 4 * period}        {-0.5 * lsb}   { 4 * period + ramp}     {   8 * lsb}
+   { 5 * period}        {   8 * lsb}   { 5 * period + ramp}     {   8 * lsb}
+   { 6 * period}        {   8 * lsb}   { 6 * period + ramp}     { 0.5 * lsb}
+   { 7 * period}        { 0.5 * lsb}   { 7 * period + ramp}     {  -8 * lsb}
+   { 8 * period}        {  -8 * lsb}   { 8 * period + ramp}     {-0.5 * lsb}
+   { 9 * period}        {-0.5 * lsb}   { 9 * period + ramp}     { 0.5 * lsb}
+   {10 * period}        { 0.5 * lsb}   {10 * period + ramp}     {   8 * lsb}
+   {11 * period}        {   8 * lsb}   {11 * period + ramp}     {-0.5 * lsb}
+   {12 * period}        {-0.5 * lsb}   {12 * period + ramp}     {  -8 * lsb}
+   {13 * period}        {  -8 * lsb}   {13 * period + ramp}     {   8 * lsb}
+   {14 * period}        {   8 * lsb}   {14 * period + ramp}     {  -8 * lsb}
+   {15 * period}        {  -8 * lsb}   {15 * period + ramp}     { 0.5 * lsb} )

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

* One transient of the whole sequence. Its 0.5 ns print step is also
* the largest time step.
.tran 0.5n {16 * period}

.control
set num_threads=1
run
echo "kickback: 16 cycles"

* The settled value of each tap is the transient's first point, the
* operating point with the clock low and the first input. The taps
* carry no DC current but the ladder's, so kicks decay back to it.
* tap_mv is the largest deviation over the held periods, edge_mv the
* largest in the windows around the rising edges of every period, and
* input_mv the largest outside them.
let held        = v(held) gt 0.5
let inside      = v(window) gt 0.5
let outside     = 1 - inside
let tap_worst   = 0
let edge_worst  = 0
let input_worst = 0
set worst_tap   = 0
set voided      = 0

* a transient that stopped early has lost windows
let finish = time[length(time) - 1]
if finish < 16 * v(period)[0] * 0.999999
  echo "kickback: transient stopped at $&finish s"
  set voided = 1
end

* A tap that is not in the netlist leaves the deviation at its scalar
* placeholder, which voids the run instead of reading 0.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let deviation = -1
  let deviation = abs(v(xdut.tap$k) - v(xdut.tap$k)[0]) * 1000
  if length(deviation) < length(time)
    echo "kickback: no tap $k to probe"
    set voided = 1
  else
    let peak_held    = vecmax(deviation * held)
    let peak_inside  = vecmax(deviation * inside)
    let peak_outside = vecmax(deviation * outside)
    echo "kickback: tap $k deviates $&peak_held mV held, $&peak_inside mV in windows, $&peak_outside mV outside"
    if peak_held > tap_worst
      let tap_worst = peak_held
      set worst_tap = $k
    end
    if peak_inside > edge_worst
      let edge_worst = peak_inside
    end
    if peak_outside > input_worst
      let input_worst = peak_outside
    end
  end
end

if $voided = 0
  echo "kickback: worst tap $worst_tap"
  echo "tap_mv = $&tap_worst"
  echo "edge_mv = $&edge_worst"
  echo "input_mv = $&input_worst"
end
.endc
.end
