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
set decisions = 0
set late = 0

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

  * Brackets in turn, each halved to under 0.1 mV: 0.75 mV about the
  * mid-scale threshold (top pair only), 25 mV about the ideal, then
  * one LSB about it. A bracket with an edge that never moved is
  * passed over for the next.
  set found = 0
  foreach pass 1 2 3
    set searching = 0
    if $found = 0
      set searching = 1
      set centre    = $ideal
      set half      = $lsb
      set halvings  = 11
      if $pass = 2
        set half     = 0.025
        set halvings = 9
      end
      if $pass = 1
        set searching = 0
        if $case = 1
          set searching = $mid_found
          let value = $ideal + $mid_shift
          set centre    = "$&value"
          set half      = 0.00075
          set halvings  = 4
        end
      end
    end
    if $searching = 1
      let value = $centre - $half
      set low_end = "$&value"
      let value = $centre + $half
      set high_end = "$&value"
      set low_moved  = 0
      set high_moved = 0

      * The StrongARM's own outputs are read, since XN falls first when
      * the input is above the threshold, before the output latch has
      * switched. A decision not yet half a supply apart at 1.4 ns is
      * run again to 2.3 ns.
      set step = 0
      while $step < $halvings
        let value = $step + 1
        set step = "$&value"
        let middle = ($low_end + $high_end) / 2
        set middle = "$&middle"
        alter vdiff dc = $&middle
        tran 50p 1.4n 0 25p
        let decided = v(xdut.xp)[length(v(xdut.xp)) - 1] - v(xdut.xn)[length(v(xdut.xn)) - 1]
        if abs(decided) < $supply / 2
          destroy all
          tran 50p 2.3n 0 25p
          let decided = v(xdut.xp)[length(v(xdut.xp)) - 1] - v(xdut.xn)[length(v(xdut.xn)) - 1]
          let value = $late + 1
          set late = "$&value"
        end
        let value = $decisions + 1
        set decisions = "$&value"
        if decided > 0
          set high_end   = $middle
          set high_moved = 1
        else
          set low_end   = $middle
          set low_moved = 1
        end
        destroy all
      end

      if $low_moved = 1
        if $high_moved = 1
          set found = 1
        end
      end
    end
  end

  * a threshold at the edge of every bracket was clamped; leave it
  * unprinted
  let threshold = ($low_end + $high_end) / 2
  let offset    = (threshold - $ideal) * 1000
  if $case = 0
    set mid_found = $found
    let value = threshold - $ideal
    set mid_shift = "$&value"
  end
  if $found = 1
    if $case = 0
      echo "mid_mv = $&offset"
    else
      echo "top_mv = $&offset"
    end
  else
    echo "offset: threshold outside the bracket of one LSB"
  end
end

if $late > 0
  echo "offset: $late of $decisions decisions ran to 2.3 ns"
end
.endc
.end
