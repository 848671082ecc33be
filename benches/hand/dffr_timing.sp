setup, hold and clock-to-Q of dffr_hv
* the corner's model library and temperature (corner.spice) and the netlist of dffr_hv
* (dffr_hv.spice), written beside the deck
.include corner.spice
.include dffr_hv.spice
.param vdd=3.3 dold=0 dnew=3.3 tdata=13n

vin vin 0 {vdd}
vss vss 0 0

* 0.5 ns edges; the clock crosses half of VIN rising at 5 and 15 ns and falling at 10 and 20 ns,
* the edge at 5 ns loads the old value of D and the edge at 15 ns is judged
vclk clk 0 pulse(0 {vdd} 4.75n 0.5n 0.5n 4.5n 10n)
vclr clr 0 pwl(0 {vdd} 1.75n {vdd} 2.25n 0)
vd d 0 pwl(0 {dold} {tdata-0.25n} {dold} {tdata+0.25n} {dnew})
xdff d clk clr q vin vss dffr_hv
cq q 0 10f

.control
set num_threads=1
let supply = @vin[dc]
let half = supply/2
let tclk = 15n
let tjudge = 19.5n
let resolution = 10p
let runs = 0

* margins of D against the judged edge that every corner misses and makes
let miss = -1.5n
let make = 2n

* kinds 0 and 1 are the setup of a rising and a falling D, kinds 2 and 3 their hold
foreach kind 0 1 2 3
  let rising = ($kind eq 0) or ($kind eq 2)
  let hold = $kind gt 1
  if rising
    alterparam dold = 0
    alterparam dnew = $&supply
  else
    alterparam dold = $&supply
    alterparam dnew = 0
  end

  * the margin that makes comes first and the one that misses second, so the
  * bisection starts only from a proven bracket
  let lo = miss
  let hi = make
  let step = 0
  while (step lt 2) or (hi - lo gt resolution)
    if step eq 0
      let margin = hi
    else
      if step eq 1
        let margin = lo
      else
        let margin = (lo + hi)/2
      end
    end
    if hold
      let tdata = tclk + margin
    else
      let tdata = tclk - margin
    end
    alterparam tdata = $&tdata

    * a measure that fails leaves these marks, which the checks below refuse
    let qjudge = -1
    let delay = -1
    reset
    tran 5p 19.6n 0 20p
    let runs = runs + 1

    meas tran qjudge find v(q) at=$&tjudge
    if rising
      let took_new = qjudge gt half
    else
      let took_new = qjudge lt half
    end
    let passed = took_new*(1 - hold) + (1 - took_new)*hold
    set passed = "$&passed"
    set judged = "$&qjudge"

    * clock-to-Q with D two nanoseconds ahead of the edge
    if (step eq 0) and (hold eq 0)
      if rising
        meas tran delay trig v(clk) val=$&half rise=2 targ v(q) val=$&half td=14n rise=1
      else
        meas tran delay trig v(clk) val=$&half rise=2 targ v(q) val=$&half td=14n fall=1
      end
      set delay = "$&delay"
    end
    destroy
    let passed = $passed

    if $judged eq -1
      echo "error: no value of Q at $&tjudge s in kind $kind"
      quit 1
    end

    if (step eq 0) and (passed eq 0)
      echo "error: kind $kind fails at the margin of $&make s, which every corner must make"
      quit 1
    end
    if (step eq 1) and (passed eq 1)
      echo "error: kind $kind passes at the margin of $&miss s, which every corner must miss"
      quit 1
    end
    if step gt 1
      if passed
        let hi = margin
      else
        let lo = margin
      end
    end
    if (step eq 0) and (hold eq 0)
      if $delay le 0
        echo "error: no clock-to-Q delay in kind $kind"
        quit 1
      end
      let delay$kind = $delay
    end
    let step = step + 1
  end
  let least$kind = hi
end

let tcq_rise_ps = delay0*1e12
let tcq_fall_ps = delay1*1e12
let setup_rise_ps = least0*1e12
let setup_fall_ps = least1*1e12
let hold_rise_ps = least2*1e12
let hold_fall_ps = least3*1e12
print tcq_rise_ps tcq_fall_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps runs
.endc
.end
