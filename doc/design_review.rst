Design review
=============

exb3 is a step-down switched-capacitor converter whose three flying capacitors
sit in one series chain and give the seven ratios k/8 of a 3.3 V input by the
extended-binary method. The findings below were raised against its plan
(meekap architecture) and name the test or run that covers each of them.

So far the switch and transmission-gate cells with their ron and qgate
benches, ``meekap::exb`` with the host sequencer and the frame sources,
``meekap::size`` with the switch table, the 1:1 bench and the chain model,
the capacitor arrays and rings with the caps bench and the
ring-continuity check, the level shifters and select register with their
setup and hold benches and the 2 us run of both, and the control strip with
its non-overlap generator, gate drivers and dead-time bench, and the leaves
of the hold with their threshold and timing benches are built. Where the
covering part does not exist yet, the tables say so.

First review
------------

These findings come from Design review of the exb3 plan.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - Three 100 pF flying capacitors and a 200 pF Cout in MIM need about twice
       the 174,800 um2 that the kit's rule MIM.gR allows.
     - critical
     - MIM goes to the flying capacitors only (69 cu50 units), each topped up
       by a thick-oxide MOS capacitor. Cout is made of hv nmos and hv pmos MOS
       capacitors under the array, and the arrays have no dummy units.
     - signoff drc on exb3_cfly, whose 69 units (172,500 um2) pass MIM.gR, and
       the caps bench rows (Capacitors). The MOS top-up is not built, for the
       reason in the table below. Not built yet: drc on exb3 and the area
       row.
   * - O1, L3
     - With non-overlap only inside each pair, host skew lets parts of the old
       and new codes conduct together, and plates leave the rails.
     - major
     - The selects are registered on the level-shifted STEP. One non-overlap
       generator for the macro opens off-going switches at once and closes
       on-going ones after its blanking pulse.
     - benches/deadtime.sp on the extracted control strip, with the selects at
       the setup and hold limits, at every corner with 30 samples: the rows
       dead_time and deadtime_code (Control path, Non-overlap and dead
       time).
   * - O2, B3
     - Adding the loop resistance on top of the coth terms counts it twice,
       which doubles the predicted output resistance and fails the 1:1
       reference test.
     - major
     - Each coth term takes only the loop of its own capacitor. Switches outside
       any capacitor loop add their R q^2 loss once. In exb3 every closed
       switch of a step is in that step's one loop, so ``meekap::size`` takes
       one coth term per step over the whole loop (Sizing, Method).
     - tests/test_one_to_one.py (the 1:1 bench within 0.004% of the rule) and
       tests/test_size.py (the chain model at every code, within 5.2%).
       Figures in Sizing.
   * - B3, O5
     - Code 4 at ss_hot sits at about 96% of the output-resistance limit before
       straps, and the transmission gate is weakest near 2.3 V rather than at
       mid-rail.
     - major
     - Switches are sized from the gate resistance curve to 1.2 kohm at ss_hot
       with the extracted straps, and the switches of parked capacitors are
       widened first.
     - ron bench (tg swept rail to rail), signoff spec rows. ``meekap::size``
       looks up every switch at its node voltage in the switch table, widens
       the parked group first and meets 1.2 kohm at ss_hot with 15 ohm of
       strap allowance for each switch (1101 ohm, Sizing). Not built yet: the
       rout bench on the extracted converter at ss_hot.
   * - L1
     - Ripple at ff_cold and code 3 is wider than the 2% settling band, so
       settling judged on the instantaneous output never ends.
     - critical
     - Start-up and load-step recovery are judged on the frame mean of
       V(VOUT). The sizing bounds ripple at ff_cold.
     - ``meekap::size`` bounds the code-3 ripple at its worst corner to 80 mV
       and raises the step clock otherwise. The sized converter gives 53.3 mV
       at ff_cold, and the chain model 49.2 mV (tests/test_size.py). Not built
       yet: the startup bench at ff_cold.
   * - L4
     - When VIN rises before VDDL, the level shifters keep a random state, and
       a static code can pull a plate far below VSS.
     - major
     - A VDDL monitor in the VIN domain holds all switches open until VDDL is
       valid and two STEP edges have loaded the registers. Case 2 of the second
       review shows that this hold fails when VDDL comes first.
     - vddl_monitor holds VDDL_LOW high up to a VDDL of 0.649 to 0.729 V over
       every corner and 30 samples (benches/supply_monitor.sp, Control path,
       Hold leaves), and hold_logic counts three STEP edges after the settle
       time once no condition holds. Not built yet: the monitor in the
       control strip and its power-up bench with VIN before VDDL, and the
       node-range row on the converter.
   * - L5, O4
     - A dead-time bench on one channel leaves out the A0 pair and the other
       drivers, and the first ss_hot corner had wcs passives, which is not the
       worst case.
     - major
     - The bench runs the whole control strip with the fourteen switches as
       load, 30 samples at each corner. ss_hot has bcs resistors and
       capacitors.
     - ss_hot with bcs passives is in the locked signoff corners.
       benches/deadtime.sp runs the whole extracted control strip with the
       fourteen switches as kit devices of their size, the A0 pair included,
       at every corner with 30 samples. ss_hot gives the least dead time of
       the three corners (Control path, Non-overlap and dead time).
   * - B1
     - Settling each bench from zero at seven codes and three corners, with the
       fault re-runs, takes well over the 60-minute CI limit.
     - critical
     - Steady-state benches start from the loaded steady state of
       ``meekap::exb`` and measure whole frames. Code 4 uses a two-step frame,
       dead time runs on the control strip alone, and CI has a time budget per
       item. Case 3 of the second review changes how long the steady-state
       benches run.
     - ``meekap::exb`` gives the loaded steady state of a frame, and
       tests/test_exb_chain.py compares it with the switch-resistor model of
       the chain (Codes and frames). Not built yet: CI times of the converter
       benches. Each item is timed as its part lands.
   * - B2, L2, O3
     - A switch at a quarter of its width lowers the efficiency at code 4 by
       only a few points, far from the 55% limit.
     - major
     - The fault is planted on a switch of a parked capacitor, where it fails
       the output-resistance row. The efficiency entry stays a listed miss, and
       the design is not weakened to catch it.
     - Not built yet: the quarter-width switch fault.
   * - B2, L2
     - An opened via on one of 23 units hardly changes Req, and the
       self-adjusting ratio does not depend on capacitor values.
     - minor
     - The fault opens the via stack that is the only feed of C2.
     - Not built yet: the opened C2 via fault (lvs and ratio error).
   * - B5
     - At a 51 um pitch, units of different capacitors cannot keep both the
       Metal5 enclosure of MIM and the Metal5 spacing.
     - minor
     - Units of different capacitors are placed at a 51.8 um pitch.
     - signoff drc, lvs and pex on exb3_cfly, an interleaved array whose
       neighbours all belong to different capacitors, at 51.8 um across and
       52.4 um up (the extra 0.6 um keeps Via4 0.81 um from the MIM, MIM.i).
       tests/test_caparray.py traces each unit's straps to its own pins.
   * - B4
     - At code 1, 200 uA and ss_hot the efficiency comes to about 29%, under the
       40% stretch row.
     - minor
     - None. Stretch rows gate nothing, so the row is printed as unmet, and a
       lower Req at code 1 stays a goal.
     - Not built yet: the efficiency bench at code 1.

Figures of the ron and qgate benches are in Switch benches, with the run that
made them.

Second review
-------------

The five cases of the second review were found by reading the plan and the
specification, without simulation. None of the parts concerned exists yet, so
no case has been simulated here. Each rule below is written into the reason of
the pending row of the part that must meet it, and stays there until the part is
built and its bench passes. The Where column
names sections of meekap architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 32 15 32 16

   * - Case
     - Failing case
     - Where
     - Rule for the part
     - Status
   * - 1
     - A jump from code 7 to code 1 puts about 2.5 V of excess across seven
       switches, so the top plate of C1 reaches about 4.0 V. The jump from 1
       to 7 pulls the bottom plate of C1 to about -0.7 V. The plan bounds the
       nodes in steady state only.
     - Converter, Codes and sequences, Sign-off (own rows)
     - ``exb3_seq`` passes through each ratio in between and stays a fixed
       number of frames on each. The ratio-change bench runs 1 to 7 and 7 to 1
       at each corner against the 0.3 V node-range row.
     - Not built yet, listed in signoff/pending under ``cell:exb3``, ``study:exb``.
   * - 2
     - With VDDL valid before VIN and STEP stopped, nothing in the VIN domain
       resets the edge count or the registers. A power-up state with all
       selects high joins VIN to VOUT through seven closed switches.
     - Control path, Sign-off (own rows)
     - A VIN power-on reset clears the edge count and the registers and holds
       all switches open, whatever VDDL does. The power-up bench also runs
       VDDL before VIN with STEP stopped.
     - reset_vin, a latching power-on reset on VIN, releases between 2.04
       and 2.36 V on ramps of 1 us and 1 ms over every corner and 30 samples
       (benches/supply_monitor.sp), and its RESET sets the hold latch of
       hold_logic. Not built yet: the reset in the control strip, where it
       clears the select register, and the power-up bench of VDDL before VIN
       with STEP stopped, listed under ``own:power_up``.
   * - 3
     - The steady-state benches start from the loaded state of the sizing model
       and settle for one frame. With the model 450 ohm low at code 4, the
       output time constant of at least 0.33 us exceeds the 0.2 us frame, and
       the rout bench reads about 1470 ohm for a 1.65 kohm macro and passes.
     - Sign-off (steady-state benches), Codes and sequences (loaded steady
       state)
     - The calculated start is kept, and whole frames are run until the frame
       mean of V(VOUT) and each capacitor voltage repeat within a fixed
       tolerance. The bench fails if a fixed frame count is reached first.
     - Not built yet, listed in signoff/pending under ``meekap:spec:output_resistance``, ``meekap:spec:efficiency``, ``meekap:spec:ratio_error``.
   * - 4
     - If the host stops STEP at code 7 in the step that charges C3, the load
       takes VOUT to near 0 V and C3 to about 3.3 V. On restart the chain holds
       5.8 V against VOUT, and the bottom plate of C1 is pulled toward -1.6 V.
     - Control path, Pins (STEP)
     - All switches open once STEP has been missing for a number of periods
       that the pins table states. ``exb3_seq`` has a restart input that begins
       at ratio 1 and steps up as in case 1. A bench pauses STEP for 10 us at
       code 7.
     - The watchdog trips 0.42 to 0.66 us after the last blanking pulse
       over every corner and 30 samples (benches/timers.sp), and its TRIP
       sets the hold latch. Not built yet: the watchdog in the control strip
       with the pause benches of ``own:step_pause``, and the restart of
       ``exb3_seq``, listed under ``cell:exb3``.
   * - 5
     - The selects have no setup or hold time. A host that changes them 1 ns
       before STEP, with slower select level shifters, can register a mixed
       code such as {1 +1} at code 4, which puts 4.95 V against VOUT for a
       whole step. The generated sources change the selects half a period
       early, so the dead-time bench never applies this timing.
     - Pins, Control path, Sign-off (dead-time bench)
     - The pins table states setup and hold times of the selects against the
       rising edge of STEP, from level-shifter and register delays over all
       corners and mismatch. The dead-time bench drives the selects at both
       limits and checks the registered code.
     - benches/setup_hold.sp finds the least setup and hold of a rising and
       a falling select against STEP, both through their level shifters, at
       every corner and 30 samples. The worst are 2.03 ns of setup and
       0.00 ns of hold, and the datasheet gives 3 ns and 1 ns (Control path),
       which the rows select_setup_* and select_hold_* hold. The own rows
       select_setup_hold_at_setup and select_setup_hold_at_hold read the
       dead-time run, which drives all nine inputs of the strip exactly at
       those limits, and require the right code at every corner and sample.
       On the control
       strip the register clock comes through nog, later than in those
       benches, and benches/deadtime.sp drives the selects of the strip at
       both limits and requires the host's code at every gate after each
       step (row deadtime_code) at every corner and sample.

Case 3 is right. The plan's Sign-off section takes one frame of settling to be
enough, which is true only when the calculated start is exact. The start comes
from the sizing model that the bench is meant to check, so any remaining error
pulls the figure toward the model, and the efficiency figure is flattered in
the same way. The case takes the time constant from Cout alone, and the flying
capacitors can only lengthen it. The frame-count bound of the fix counts against
the steady-state item of the CI budget.

Case 4 depends on case 1, because the restart from ratio 1 follows the same
stepping rule. The locked dead-time row already asks for the worst host timing
that the datasheet allows, which cannot be applied until the setup and hold
times of case 5 exist.

Cases that held
---------------

The reviewers of the first review worked the following cases, and they held
against the plan.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Covered once built
   * - All nodes and floating plates stay within the rails in steady state at
       all 27 codes.
     - tests/test_exb.py (node and plate tests, and an exhaustive enumeration
       of the 26 codes that K = 1 to 7 have). Not built yet: the node-range row
       of the converter benches.
   * - The code table and weights agree with a brute-force enumeration.
     - tests/test_exb.py (code count, rank and table tests against a
       brute-force enumeration), and the fault exb_skips_minus_one.
   * - The input charge is k/8 of the output charge.
     - tests/test_exb.py (charge balance). Not built yet: the efficiency
       bench.
   * - A 20/40 um gate has about 210 ohm of on-resistance and draws about
       0.2 pC per cycle from VIN.
     - ron bench (tg swept rail to rail) and qgate bench, signoff spec rows,
       with the pytest hand check of both figures.
   * - The ratio error at 20 uA is at most 36 to 38 mV at ss_hot.
     - Not built yet: the ratio bench on the extracted converter.
   * - Start-up takes about 1.3 us.
     - Not built yet: the startup bench.
   * - The level shifter switches with its input at VDDL 1.08 V.
     - Not built yet: the level shifter and the dead-time bench at ss_hot.
   * - Shorted C3 plates fail LVS.
     - Not built yet: the shorted C3 plates fault.

The review speaks of 27 codes. The ratios K = 1 to 7 have 26 codes between
them (4, 3, 5, 2, 5, 3 and 4), and all 26 were checked.

A ratio change that brings parked capacitors back took a plate about 0.43 V
beyond a rail in the switch-resistor model. That is outside the 0.3 V
node-range row, so the case did not hold. It is pending with case 1 of the
second review.

Third review
------------

These findings come from the third round of Design review of the exb3 plan,
on the control-path changes. The level shifters and the select register
exist. None of the other parts concerned does, so each row names the bench
or run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A restart after a STEP pause at ratio 7 leaves the rails at almost any
       pause length, because VOUT has drifted from what the chain holds.
     - critical
     - Soft mode limits the charge per step, and the restart ratio follows
       VOUT.
     - Not built yet: the STEP pause benches of own:step_pause (1, 4 and
       10 us at ratio 7, 20 and 200 uA, nodes within 0.3 V of the rails),
       on the converter with its soft mode.
   * - R2
     - The hold can end on codes that the host sent before it knew of the
       hold.
     - major
     - The sequencer presents the restart code whenever it samples READY low,
       and the hold outlasts its READY latency by one edge.
     - hold_logic ends a hold only on DONE, the third of three flip-flops
       that count STEP edges from the end of the settle time, so the host
       sees READY low at two falling edges at least before the releasing
       edge. Not built yet: the power-up and pause benches of own:power_up
       and own:step_pause on the control strip, which check the registered
       code at the end of the hold, and the Icarus testbench of exb3_seq
       with a hold in the middle of a frame. exb3_seq has no READY input
       yet.
   * - R3
     - A single inverter on VDDL drives READY high while VIN is missing.
     - major
     - READY comes through a non-inverting buffer from an active-high run node
       that is pulled low by default.
     - READY_RUN, an output of hold_logic in the VIN domain, is low from
       power-up until the first hold ends and at 0 V with VIN, and
       ready_buffer passes it to READY through two inverters on VDDL. Not
       built yet: the power-up bench of own:power_up with VDDL up and VIN
       at 0, which must read READY low.
   * - R4
     - Cold start and a one-ratio step at 200 uA take plates beyond the 0.3 V
       node range.
     - major
     - Soft mode covers start-up and every ratio change.
     - Not built yet: the ratio-change bench of own:node_range_ratio_change
       at 20 and 200 uA and the startup bench, on the converter.
   * - R5
     - CI overruns 60 minutes at the plan's own simulation rate.
     - major
     - Step budgets for every own row, shared runs, own rows at their worst
       corner only in CI.
     - The time of every bench is measured as it lands. Control path gives
       those of the level-shifter and setup and hold benches. Not built yet:
       the converter benches and their step budgets.

Fourth review
-------------

These findings come from the fourth round of Design review of the exb3 plan,
on the two-level benches and the CI budget. Its later findings T8, T9 and
T11 to T13, on the restart through LEVEL, belong to parts that are not built
and are listed in signoff/pending under ``cell:level_reader``,
``own:step_pause``, ``own:sequencer_sources`` and ``cell:exb3``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ls_control with select_reg stops ngspice on a too small timestep with a
       largest step of 1 ns, and the stop moves to another node when one
       device line moves.
     - critical
     - The control leaves run with a largest step of at least 0.5 ns at every
       corner and sample, and an own 2 us row fails on a stop.
     - The cause is a charge tolerance larger than the charge of the leaves'
       small nodes, and every control deck now runs with ``chgtol=1e-16``,
       KLU and a largest step of 2 ns (Control path, Simulation setting).
       90 of 90 runs of the 2 us case ran on the samples of select_check.
       The row control_long_run runs benches/control_run.sp at every corner,
       and the 30-sample rows of benches/lshift.sp and benches/setup_hold.sp
       run on the same setting, so a stop in any sample fails CI. The two
       select-check rows now read the dead-time run, whose deck takes a
       charge tolerance of 1e-18 C. tests/test_control_run.py holds the deck's checks.
   * - T2
     - The CI table does not add up, and the control-path rows take 15
       minutes of two cores against a share of 5.
     - critical
     - The table is rebuilt from measured rates, and the control-path rows
       must come down to 5 minutes before it holds.
     - The times of every control-path bench before and after the repair
       are in Control path, Simulation time. The rows take 15 min 53 s of two
       cores after it (the 2 us row included) against 18 min 24 s before, so
       the 5-minute share is not met, and the dead-time and reset rows of the
       next parts must be budgeted against that figure.
   * - T3
     - Sized at 10 MHz, code 4 at ss_hot reads about 1.54 kohm at a 5 MHz
       STEP, and no bench runs below the sized clock.
     - major
     - STEP is the sized clock within 2%, and every converter bench runs at
       the slowest clock of that range.
     - Not built yet: the converter benches at 9.8 MHz. benches/control_run.sp
       runs the control leaves at 10 MHz and has no row on the output.
   * - T4
     - A cross-check held only to the power path passes a macro whose output
       resistance is past the limit.
     - major
     - The output-resistance and efficiency rows run on the macro, with the
       power path beside it and own rows on the difference.
     - Not built yet: the macro benches, listed under
       ``own:macro_cross_check``.
   * - T5
     - With VIN before VDDL, the start-up run holds the gates off by its own
       sources, so a VDDL monitor that does not hold the drivers passes.
     - major
     - The control strip proves both power-up orders, with STEP running and
       stopped, at every corner and with samples where a threshold decides.
     - Not built yet: the power-up benches of the control strip, listed
       under ``own:power_up``. Benches of both orders with STEP running and
       stopped were written for a strip with the hold inside and passed at
       tt and ss_hot, but stopped on a too small timestep in the VDDL-first
       cases at ff_cold, and that strip takes CI past 60 minutes (Control
       path, Hold in the control strip).
   * - T6
     - The shipped sequencer is never run against the bench sources, so a
       READY synchroniser of two flip-flops releases the hold on a ratio-7
       code and every bench passes.
     - major
     - An Icarus test compares exb3_seq.v cycle by cycle with the generated
       sources of every scenario, and a planted patch that moves the select
       update to the rising edge must fail it.
     - tests/test_exb3_seq.py runs exb3_seq.v against the frame table that
       benches/exb3_frames.inc is generated from, at every ratio, and fails
       with the outputs moved to the rising edge of STEP. Not built yet: the
       scenarios with READY, pauses and power-up, and the [[fault]] entry,
       listed under ``own:sequencer_sources``.
   * - T7
     - Three mutants without the tap diffusion of a ring corner piece passed
       the ring check, because shapes that touch at a point merge into one
       polygon.
     - major
     - The ring check requires an overlap of the tap width where the sides
       meet.
     - klayout/ring_check.py now judges each ring on what remains once every
       part narrower than the 0.4 um of the ring pieces is removed.
       tests/test_ring_check.py has a corner without tap of each kind, a
       corner drawn at exactly the width, which passes, and corners of tap
       or metal one database unit short, which fail.
       tests/test_ring_corners.py builds a ringed switch and a level-shifter
       row with each of three corner mutants in tests/cases (the tap taken
       from psub_corner and from nwell_corner, and a psub_corner tap one grid
       step short) and requires the check to fail, and with the pieces as
       drawn to pass. Every ring of ``make ring`` passes.
   * - T10
     - When STEP resumes one period after the watchdog trips, the sequencer
       reads LEVEL about 100 ns after the reader starts, and an unsettled
       LEVEL of 0 restarts ratio 1 against a VOUT near 2.8 V.
     - critical
     - LEVEL is latched at the end of a settle time from the start of the
       hold and on every rising edge, READY falls only after the first
       latch, and the hold count starts there.
     - settle_timer gives SETTLED 193 to 303 ns after START over every
       corner and 30 samples (rows settle_least and settle_greatest,
       benches/timers.sp), and in hold_logic SETTLED both clears READY_RUN
       and starts the count of three edges. Not built yet: the settle timer
       in the control strip, the pause that ends one period after the trip
       (written for a strip with the hold inside, where it stopped on a too
       small timestep at the watchdog's trip), and the level reader, listed
       under ``own:step_pause`` and ``cell:level_reader``. Finding H5 of the
       fifth review adds a margin between READY and the latch.

Fifth review
------------

These findings come from a review on paper of the hold (power-on reset, VDDL
monitor, STEP watchdog, settle timer, hold logic and READY) and of the CI
budget, made against the plan with the figures in Control path, Hold leaves
and Hold in the control strip. No simulation was run for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
   * - H1
     - VIN sags to about 1 V and returns, or is switched off and on before it
       reaches about 0 V, while the converter runs. reset_vin stays released
       because it re-arms only near 0 V, so the switches keep stepping a
       chain charged for 3.3 V, and latches that lost their state can close
       switches on a code nobody sent while READY reads high.
     - critical
     - A VIN monitor with hysteresis that asserts RESET whenever VIN falls
       below a threshold set above the lowest VIN at which every VIN-domain
       latch keeps its state, and benches of sags to 2.0, 1.5, 1.0, 0.5 and
       0.2 V with STEP running and stopped.
     - Open. reset_vin as built latches (Control path, Hold leaves).
   * - H2
     - With VDDL up first and a 1 us VIN ramp at ff_cold, reset_vin with a 2
       um leakage bias powered up released in a schematic run. The 3 um bias
       as drawn has no passing strip run in that order at ff_cold.
     - critical
     - The monitor of H1 has no state to choose. Until then reset_vin runs
       with 30 samples on ramps of 1 us to 1 ms in the VDDL-first order with
       the margin of its bias printed.
     - Open. The leaf bench holds 90 of 90 samples in reset on 1 us and 1 ms
       ramps, VIN alone.
   * - H3
     - VDDL_LOW clears at 0.65 to 0.73 V, far below the lowest valid VDDL of
       1.08 V, so a VDDL sag to 0.8 V starts no hold and a slow VDDL lets the
       count run on shifters below their proven supply.
     - major
     - A threshold between the lowest VDDL at which the shifters, the
       register path and READY's buffer are proven and 1.08 V, with
       hysteresis, and a VDDL sag in the strip benches.
     - Open.
   * - H4
     - A request that arrives just after DONE has ended a hold, before
       SETTLED and the count have cleared, can end its hold with no counted
       edges on a code the host sent while READY was high.
     - major
     - Clear the count while RUN is high and discharge the settle capacitor
       from RUN at once, and bench VDDL_LOW pulses 5 ns and 50 ns after READY
       rises.
     - Open.
   * - H5
     - READY falls on the same SETTLED edge that will clock LEVEL's first
       latch, so a host sample between the two can read a LEVEL that moves by
       several levels after a long pause.
     - major
     - Clear READY_RUN from a delayed copy of SETTLED or from the latch's
       completion, with the margin measured.
     - Open, with the level reader.
   * - H6
     - Three counted edges leave the spare edge of R2 only if exb3_seq.v
       presents the restart code on the falling edge at which it first sees
       READY low. A sequencer that registers READY again ends the hold on a
       stale code.
     - major
     - Write the sequencer's READY latency L into the plan, count at least L
       + 3 edges, and test READY falling at every phase of a period in Icarus
       with a planted extra synchroniser stage.
     - Open, with the sequencer.
   * - H7
     - With the hold in the control strip, CI comes to about 73 to 91 minutes
       of two cores. The dead-time Monte Carlo alone takes about 45 minutes.
     - major
     - C1, the select checks on the dead-time run. C2, the static currents
       from runs that exist. C3, one strip pause run of about 4 us per corner
       with the 4 and 10 us pauses outside CI and pause histories on the leaf
       benches. C4, nominal strip power-up runs ended on events. C5, dead-
       time edges bounded by what they measure. C6, the strip at its 20 s per
       simulated microsecond target. C7, strip benches split into short runs.
       C6 is needed for a fit.
     - C1 is taken (Control path, Setup and hold of the selects). The hold is
       not placed in the strip, so CI stays within 60 minutes.
   * - H8
     - A deck that stops on a too small timestep leaves a partial waveform on
       which a check can pass, and a row over the runs that finished can pass
       on fewer than 90 samples.
     - major
     - Every deck prints the time it reached and every row fails unless every
       corner and sample reached its stop time and printed every figure. The
       dead-time deck checks that RUN and READY stay high.
     - Open. signoff voids a run whose log holds a stop message.
   * - H9
     - Looser settings moved the least dead time by up to 1.31 ns, so the
       error of the committed setting is not known.
     - major
     - One committed setting per deck class, proven on every corner and
       sample and against a tighter reference on the extreme samples.
     - Open. A rerun at trtol 3.5 moved the least dead time by 2 ps on two
       samples.
   * - H10
     - The power-up deck needed 100 Gohm from every node to ground, which can
       decide latch power-up states and add to the current rows.
     - major
     - No shunt in a row decided by leakage or in a current row, and cells
       that need none.
     - Open. No committed deck uses a shunt.
   * - H11
     - The strip stops where a cell leaves a node without a defined path, as
       the watchdog's sink at its trip and the VIN-domain nodes at the start
       of a VDDL-first power-up.
     - major
     - Every node of a control leaf has a DC path in every state, every latch
       a power-up state set by the circuit, and each leaf passes its own
       bench at the strip's setting.
     - Open.
   * - H12
     - READY_RUN has no pull-down, so at a partial VIN with VDDL up READY
       could read high.
     - minor
     - A weak pull-down on READY_RUN and READY checked from VIN = 0 V.
     - Open.
   * - H13
     - The trip after a single pulse that follows a trip is 0.52 to 0.66 us
       because the sink bias starts from zero.
     - minor
     - Keep a small bias while tripped, or take the trip after the shortest
       run that can follow a hold as the greatest-trip row.
     - The greatest-trip row already reads the single-pulse trip.
   * - H14
     - On a 1 ms ramp the hold can end at a VIN of 2.04 to 2.36 V, below the
       3.0 V at which rows are proven.
     - minor
     - A rising threshold just below 3.0 V, or a power-up case from the
       lowest release on the slowest ramp.
     - Open.
   * - H15
     - The pins table says READY is low while every switch is held open, but
       READY falls only at the end of the settle time.
     - minor
     - Reword READY as low from LEVEL's first latch of a hold until the hold
       ends.
     - Open, a plan change.
   * - H16
     - A host that waits for READY before it runs STEP never ends the hold.
     - minor
     - State that STEP must run for a hold to end, and check that exb3_seq.v
       does not gate STEP on READY.
     - Open, a plan change.

Cases that held in this review: the watchdog's least trip of 0.42 us against
the 0.306 us of three periods at 9.8 MHz, a STEP that resumes inside the
settle time (the count starts only at SETTLED), a stop during the count
(the request clears the count while READY stays low), RESET during a hold,
VIN at 0 V with VDDL up (READY_RUN at 0 V, subject to H12), VIN before VDDL
(VDDL_LOW keeps the count clear, subject to H3), the end of a hold (every
switch open and the blanking pulse of the releasing edge over the register),
and the first counting flip-flop as a synchroniser of SETTLED.

Found while building meekap::exb
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Outcome
   * - The code table of the plan lists the codes of K = 5 in an order that no
       breadth-first spawn gives.
     - The plan's table is in ascending order of the digits. ``meekap::exb``
       lists codes in that order, and tests/test_exb.py holds it to the table.
   * - The frame sources played every select low for a code outside 1 to 7,
       so a bench with a wrong code would have run a converter that never
       switches.
     - A guard resistor in ``exb3_frames`` makes ngspice stop with an error
       for such a code, tested in tests/test_exb_chain.py.
   * - The float solver of the loaded steady state divided integers as
       integers when handed a matrix of whole numbers.
     - Found by its own test with a singular integer matrix. It now divides as
       floating point. Within ``meekap::exb`` the matrices were always floating
       point, so no printed figure was affected.

Found while building meekap::size
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Outcome
   * - Read with each capacitor's own two switches in its coth term and the
       rail and parked switches added as conduction loss, the sizing rule
       gives 1218 ohm at code 4 and ss_hot against 1074 ohm from the chain
       model. That is 13% high and misses the 10% bar of the chain
       comparison.
     - With one capacitor in the chain, the capacitor's coth term already
       holds the whole charge-transfer loss of the loop, and the conduction
       loss of the other switches adds to it. ``meekap::size`` puts every
       closed switch of a step into one loop, which counts each resistance
       once and gives 1101 ohm. tests/test_size.py computes both readings.
   * - Swept in one direction, as benches/ron.sp does, the off points of the
       switch table read negative resistance, because junction leakage flows
       against the channel current.
     - benches/switch_table.sp reverses the 10 mV and counts only the current
       that reverses with it, at tight solver tolerances. Every point is
       positive, and the on points agree with plain devices within 0.2%.
   * - The chain model stopped with a singular matrix during dead times when
       the switch curves held the 1e15 ohm of off switches and the switch
       elements had a ratio of 1e15 between off and on resistance.
     - ``meekap::size::curves`` writes at most 1 Mohm, and the switch elements
       have 10 mohm on and 1 Gohm off.
   * - Widened one capacitor at a time, the parked switches of C2 and C3 came
       out at different widths, which needs two new cells.
     - The B switches of every capacitor parked through both code-4 steps
       form one group. One new cell, tg_40_80, serves all four.

Found while building the capacitors
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Outcome
   * - A MOS top-up of the flying capacitors from 86.4 pF (23 cu50 units) to
       100 pF lowers the code-4 output resistance at ss_hot from 1128 to
       1101 ohm (``meekap::size -cfly 86.25p`` against the default run), about
       5 mV at 200 uA.
     - Not built. C3 holds VIN/8 (0.41 V) and C2 VIN/4 (0.83 V), below or at
       the threshold of the hv devices, where a mosn unit gives 2.7 and
       8.5 pF of its 9.3 pF (benches/hand/mos_cv.sp, tt). For C1 an nmos
       top-up needs its channel off VSS, and its channel-to-body depletion
       capacitance is then 1.4 to 2.8 pF per 9.2 pF unit at 1.65 V of gate
       drive (benches/hand/mos_depletion.sp), 16 to 30% of the capacitance
       it adds, on a plate that swings by VIN/2 every code-4 step. At about
       2.7 points of efficiency per percent of parasitic (Capacitors) that
       costs far more than the 5 mV it gains. A pmos top-up puts its nwell
       junction on the swinging plate, which neither the device model nor
       Magic's extraction holds, so its loss was not measured.
   * - With 69 units in exb3_cfly, signoff's drc places every cell of the
       library in one layout, and MIM.gR counts the MIM of all of them
       together. An array with dummy units in the library took the total to
       202,500 um2 and failed.
     - The library holds exb3_cfly as its only MIM cell. cap_demo, the array
       with a ring of dummy units, is built by build.tcl and checked by Magic's
       DRC in tests/test_capacitor_set.py but is not in the signoff library, and
       neither is the unit cu50.
   * - Plate lines that ran the whole height of a column put Metal4 under the
       plates of other capacitors. The bottom-plate coupling of C1 to C2 and
       C3 was 0.94 and 0.70 pF.
     - A line now reaches only from its bus to its furthest unit, which gives
       0.61 and 0.47 pF. The bottom-plate share of each capacitor is 2.0 to
       2.4% after extraction, against the own 3% rows.
   * - One pmos finger of 47 um leaves p+ diffusion more than 20 um from an
       nwell tie, which the kit's rule LU.a refuses.
     - mosp has two fingers with an nwell tap between them.
   * - ``meekap::Interleave`` places units row by row and only looks at the
       left and lower neighbours. With counts {1 8} it puts the lone unit at
       an edge, and with {3 3 3} in 3 by 3 it leaves one pair of like
       neighbours where a Latin square has none.
     - Listed as expected failures in tests/test_caparray.py. The exb3 arrays
       have no like neighbours, and each capacitor's mean position lies
       within 0.05 of a row of the centre.
   * - Counts and whole-number options written with a leading zero were read
       as octal by Tcl (010 as 8).
     - Whole numbers are read in decimal, with a test.

Found in the documents
----------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Outcome
   * - Three false statements: reset_vin re-arming once VIN returns to about
       0 V (also H1), the code-4 efficiency with 2 uA of control current,
       and sizing on the MIM values.
     - Corrected in Control path, Sizing and Capacitors.
