least setup and hold time of a select against STEP, both through their level shifters into the register

vin vin 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* the default charge tolerance of 10 fC is about the whole charge of a small
* node of the extracted leaves, so a step could cross a latch edge unchecked
* and a Newton iterate reach a bias where the PSP model returns NaN
.option chgtol=1e-16 klu

* the first STEP edge at 10 ns loads the old value and the second at 25 ns
* is the edge under test; the control section moves the select from old to
* new at 25 ns - lead, so a negative lead moves it after the edge
.param tedge = 0.5n
* STEP stays high after the edge under test, so no latch flips after it
vstep step_in 0 pwl(0 0 10n 0 {10n+tedge} {vddl} 17.5n {vddl} {17.5n+tedge} 0 25n 0 {25n+tedge} {vddl})
vsel sel_in 0 pwl(0 0 20n 0 {20n+tedge} {vddl})
vclr clr 0 0

* the control section reads the select's high level and edge from the plot
* const
.csparam high = {vddl}
.csparam tedge = {tedge}

xls_step step_in step step_b vddl vin vss lshift
xls_sel sel_in sel sel_b vddl vin vss lshift
xff sel step clr q vin vss dffr_hv

.control
set num_threads=1
save q vin

* a select that moves from old to new at a lead before the edge is taken
* when the lead exceeds one instant, so one search gives both times: the
* setup time is that lead, and the hold time, the lag after the edge for which
* the old value is kept, is its negative.  Each search keeps its bounds in
* variables, because every tran makes a new plot; the first run must take the
* new value at hi and the second keep the old one at lo, and then eleven
* halvings take the span of 10 ns to 5 ps.  The edges of the select stay
* between 20 and 30 ns, after the first edge has loaded the old value, and
* STEP has no edge after 25 ns.  The select source is altered in place, which
* spares a rebuild of the circuit for each trial
foreach old 0 1
  let from = $old*high
  let to = (1 - $old)*high
  set lo = -5e-9
  set hi = 5e-9
  set ok = 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
    let t = ($lo + $hi)/2
    if $k = 0
      let t = $hi
    end
    if $k = 1
      let t = $lo
    end
    set tnow = "$&t"
    let start = 25e-9 - t
    let stop = start + tedge
    alter @vsel[pwl] = [ 0 $&from $&start $&from $&stop $&to ]
    tran 20p 36n 0 2n

    let qend = v(q)[length(v(q)) - 1]/v(vin)[length(v(vin)) - 1]
    let took_new = qend gt 0.5
    if $old = 1
      let took_new = qend lt 0.5
    end
    if $k = 0
      if took_new = 0
        set ok = 0
      end
    end
    if $k = 1
      if took_new = 1
        set ok = 0
      end
    end
    if $k > 1
      if took_new = 1
        set hi = $tnow
      else
        set lo = $tnow
      end
    end
  end
  if $ok = 1
    let found_ns = $hi*1e9
    let lag_ns = -$lo*1e9
    if $old = 0
      let setup_rise_ns = found_ns
      let hold_rise_ns = lag_ns
      print setup_rise_ns hold_rise_ns
    else
      let setup_fall_ns = found_ns
      let hold_fall_ns = lag_ns
      print setup_fall_ns hold_fall_ns
    end
  else
    echo "search with old $old: a lead of 5 ns is not taken or one of -5 ns is"
  end
end
.endc
.end
