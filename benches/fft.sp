LISFA flash coherent sine record for the spectrum
* ──────────────────────────────────────────────────────────────
* fft.sp   64 coherent samples of a -0.5 dBFS sine
* ──────────────────────────────────────────────────────────────

.param period = {1 / fclk}
.param first  = {period / 2}
.param ramp   = 5n

* Sine in bin 13 of 64 at -0.5 dBFS of the 8 LSB full scale. The
* phase of pi/64 keeps every sample 0.066 LSB or more off a threshold.
.param points = 64
.param bin    = 13
.param peak   = {8 * lsb * pow(10, -0.5 / 20)}
.param turn   = {8 * atan(1)}
.param phase  = {turn / 128}
.func  sample(n) {peak * sin(turn * bin * n / points + phase)}

* supplies and bias
vdd      vdd     0   {vdd}
vss      vss     0   0

* The bias current comes from ground through a sense source, so that
* the power of its branch is that of the IBIAS pin alone.
ibias    0       bias   10u
vbias    bias    ibias  0

* corner value read back in the control script
vperiod  period  0   {period}

* references
vrefp    refp    0   {vrefp}
vrefn    refn    0   {vrefn}

* clock, rising at n - 1/2 periods and falling at n periods
vclk     clk     0   pulse(0 {vdd} {first - 50p} 100p 100p {period / 2 - 100p} {period})

* Read times, 1 ns before each rising edge. The source's first corner
* forces a time point onto each; its others fall on the input's own
* corners at the falling edge and 5 ns later.
vread    read    0   pulse(0 1 {first - 1n} {period / 2 + 1n} {period / 2 - 1n - ramp} {ramp} {period})

* inputs about the common mode, apart by v(diff)
vcommon  common  0   {vcm}
einp     vinp    common  diff  0   0.5
einn     vinn    common  diff  0  -0.5

* Input staircase, one sine sample per decision. Each row is a falling
* edge, the sample held up to it and the next one, reached 5 ns later
* and settled at the next rising edge. Rising edges 1 to 4 decide the
* warm-up samples -4 to -1, edges 5 to 68 the record's samples 0 to 63.
*   edge                 held            ramp end                 settled
vdiff    diff    0   pwl(
+   0                    {sample(-4)}
+   { 1 * period}        {sample(-4)}    { 1 * period + ramp}     {sample(-3)}
+   { 2 * period}        {sample(-3)}    { 2 * period + ramp}     {sample(-2)}
+   { 3 * period}        {sample(-2)}    { 3 * period + ramp}     {sample(-1)}
+   { 4 * period}        {sample(-1)}    { 4 * period + ramp}     {sample(0)}
+   { 5 * period}        {sample(0)}     { 5 * period + ramp}     {sample(1)}
+   { 6 * period}        {sample(1)}     { 6 * period + ramp}     {sample(2)}
+   { 7 * period}        {sample(2)}     { 7 * period + ramp}     {sample(3)}
+   { 8 * period}        {sample(3)}     { 8 * period + ramp}     {sample(4)}
+   { 9 * period}        {sample(4)}     { 9 * period + ramp}     {sample(5)}
+   {10 * period}        {sample(5)}     {10 * period + ramp}     {sample(6)}
+   {11 * period}        {sample(6)}     {11 * period + ramp}     {sample(7)}
+   {12 * period}        {sample(7)}     {12 * period + ramp}     {sample(8)}
+   {13 * period}        {sample(8)}     {13 * period + ramp}     {sample(9)}
+   {14 * period}        {sample(9)}     {14 * period + ramp}     {sample(10)}
+   {15 * period}        {sample(10)}    {15 * period + ramp}     {sample(11)}
+   {16 * period}        {sample(11)}    {16 * period + ramp}     {sample(12)}
+   {17 * period}        {sample(12)}    {17 * period + ramp}     {sample(13)}
+   {18 * period}        {sample(13)}    {18 * period + ramp}     {sample(14)}
+   {19 * period}        {sample(14)}    {19 * period + ramp}     {sample(15)}
+   {20 * period}        {sample(15)}    {20 * period + ramp}     {sample(16)}
+   {21 * period}        {sample(16)}    {21 * period + ramp}     {sample(17)}
+   {22 * period}        {sample(17)}    {22 * period + ramp}     {sample(18)}
+   {23 * period}        {sample(18)}    {23 * period + ramp}     {sample(19)}
+   {24 * period}        {sample(19)}    {24 * period + ramp}     {sample(20)}
+   {25 * period}        {sample(20)}    {25 * period + ramp}     {sample(21)}
+   {26 * period}        {sample(21)}    {26 * period + ramp}     {sample(22)}
+   {27 * period}        {sample(22)}    {27 * period + ramp}     {sample(23)}
+   {28 * period}        {sample(23)}    {28 * period + ramp}     {sample(24)}
+   {29 * period}        {sample(24)}    {29 * period + ramp}     {sample(25)}
+   {30 * period}        {sample(25)}    {30 * period + ramp}     {sample(26)}
+   {31 * period}        {sample(26)}    {31 * period + ramp}     {sample(27)}
+   {32 * period}        {sample(27)}    {32 * period + ramp}     {sample(28)}
+   {33 * period}        {sample(28)}    {33 * period + ramp}     {sample(29)}
+   {34 * period}        {sample(29)}    {34 * period + ramp}     {sample(30)}
+   {35 * period}        {sample(30)}    {35 * period + ramp}     {sample(31)}
+   {36 * period}        {sample(31)}    {36 * period + ramp}     {sample(32)}
+   {37 * period}        {sample(32)}    {37 * period + ramp}     {sample(33)}
+   {38 * period}        {sample(33)}    {38 * period + ramp}     {sample(34)}
+   {39 * period}        {sample(34)}    {39 * period + ramp}     {sample(35)}
+   {40 * period}        {sample(35)}    {40 * period + ramp}     {sample(36)}
+   {41 * period}        {sample(36)}    {41 * period + ramp}     {sample(37)}
+   {42 * period}        {sample(37)}    {42 * period + ramp}     {sample(38)}
+   {43 * period}        {sample(38)}    {43 * period + ramp}     {sample(39)}
+   {44 * period}        {sample(39)}    {44 * period + ramp}     {sample(40)}
+   {45 * period}        {sample(40)}    {45 * period + ramp}     {sample(41)}
+   {46 * period}        {sample(41)}    {46 * period + ramp}     {sample(42)}
+   {47 * period}        {sample(42)}    {47 * period + ramp}     {sample(43)}
+   {48 * period}        {sample(43)}    {48 * period + ramp}     {sample(44)}
+   {49 * period}        {sample(44)}    {49 * period + ramp}     {sample(45)}
+   {50 * period}        {sample(45)}    {50 * period + ramp}     {sample(46)}
+   {51 * period}        {sample(46)}    {51 * period + ramp}     {sample(47)}
+   {52 * period}        {sample(47)}    {52 * period + ramp}     {sample(48)}
+   {53 * period}        {sample(48)}    {53 * period + ramp}     {sample(49)}
+   {54 * period}        {sample(49)}    {54 * period + ramp}     {sample(50)}
+   {55 * period}        {sample(50)}    {55 * period + ramp}     {sample(51)}
+   {56 * period}        {sample(51)}    {56 * period + ramp}     {sample(52)}
+   {57 * period}        {sample(52)}    {57 * period + ramp}     {sample(53)}
+   {58 * period}        {sample(53)}    {58 * period + ramp}     {sample(54)}
+   {59 * period}        {sample(54)}    {59 * period + ramp}     {sample(55)}
+   {60 * period}        {sample(55)}    {60 * period + ramp}     {sample(56)}
+   {61 * period}        {sample(56)}    {61 * period + ramp}     {sample(57)}
+   {62 * period}        {sample(57)}    {62 * period + ramp}     {sample(58)}
+   {63 * period}        {sample(58)}    {63 * period + ramp}     {sample(59)}
+   {64 * period}        {sample(59)}    {64 * period + ramp}     {sample(60)}
+   {65 * period}        {sample(60)}    {65 * period + ramp}     {sample(61)}
+   {66 * period}        {sample(61)}    {66 * period + ramp}     {sample(62)}
+   {67 * period}        {sample(62)}    {67 * period + ramp}     {sample(63)} )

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

* One transient up to the last read, 1 ns before rising edge 69. Its
* 2 ns print step is also the largest time step; on the tt schematic a
* 0.25 ns step gave the same codes and 0.2 % less power.
.tran 2n {68.5 * period - 1n}

.control
set num_threads=1
run
echo "fft: 68.5 cycles"

let period = v(period)[0]
let half   = v(vdd)[0] / 2
let first  = 4.5 * period - 1n
let last   = 68.5 * period - 1n
set voided = 0

* a transient that stopped early has lost samples
let finish = time[length(time) - 1]
if finish < last * 0.999999
  echo "fft: transient stopped at $&finish s"
  set voided = 1
end

* Code at each time point. An output that is not in the netlist leaves
* its level at the scalar placeholder, which voids the run.
let code = 0 * time
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  let level = v(d$k)
  if length(level) < length(time)
    echo "fft: no output d$k to read"
    set voided = 1
  else
    let code = code + (level gt half)
  end
end

* supply, reference and bias power
let power  = -v(vdd) * i(vdd) - v(refp) * i(vrefp) - v(refn) * i(vrefn) + v(ibias) * i(vbias)
let energy = integ(power)

* The last time point at or before a read time lies on it. The first
* read, of warm-up decision 4, opens the power window and the last
* closes it.
if $voided = 0
  let start = floor(mean(time le (first + 1f)) * length(time) + 0.5) - 1
  let n = 0
  while n lt 64
    let index = floor(mean(time le (first + (n + 1) * period + 1f)) * length(time) + 0.5) - 1
    let value = code[index]
    echo "fft: sample $&n code $&value"
    let n = n + 1
  end
  let power_mw = (energy[index] - energy[start]) / (last - first) * 1000
  echo "power_mw = $&power_mw"
end
.endc
.end
