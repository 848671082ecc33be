Control path
============

The nine host inputs of exb3 (STEP, the seven selects and SOFT) arrive at
the 1.2 V of VDDL. Each passes through a level shifter to the 3.3 V of VIN,
and the level-shifted selects and SOFT are registered together on the rising
edge of the level-shifted STEP. The cells are drawn from sg13_hv_nmos and
sg13_hv_pmos only::

    package require meekap
    meekap::lshift ls12to33 -dir build/mag
    meekap::lshift ls_control -bits 9 -dir build/mag
    meekap::register_row select_reg -bits 8 -dir build/mag

Leaf cells
----------

The leaves share one frame so that they abut in rows. Each is 14.0 um tall,
with VSS on Metal1 from 0 to 1.0 um over substrate taps, VIN on Metal1 from
13.0 to 14.0 um over nwell taps, and the VIN nwell from 7.0 um to the top
across the full width. Signal pins are Metal2 pads, and nothing is drawn
above Metal2.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - Cell
     - Size (um)
     - Ports
     - Circuit
   * - lshift
     - 15.0 x 14.0
     - IN, OUT, OUTB, VDDL, VIN, VSS
     - Input inverter on VDDL (pmos 4/0.4 um, nmos 1/0.45 um) in an nwell of
       its own, two nmos pull-downs of 6/0.45 um driven by IN and its
       inverse, two cross-coupled pmos of 0.5/1.5 um on VIN, and an output
       inverter on each latch node (nmos 1/0.45 um, pmos 1.5/0.45 um). VDDL
       is a Metal2 band at y 2.75 to 3.35 um across the cell.
   * - inv_hv
     - 3.0 x 14.0
     - A, Y, VIN, VSS
     - nmos 1/0.45 um, pmos 2/0.45 um.
   * - dffr_hv
     - 15.0 x 14.0
     - D, CLK, CLR, Q, VIN, VSS
     - Static master-slave flip-flop on the rising edge of CLK (26 devices,
       nmos 1/0.45 um, pmos 2/0.4 um). CLR is active high. It drives the
       output NOR at once and clears the master through a NAND, so Q stays
       low after CLR falls with CLK high, until the next rising edge.
   * - nog
     - 31.0 x 14.0
     - STEP, CLK, BN, VIN, VSS
     - Non-overlap generator (21 MOS, all L = 0.45 um, and two rppd). STEP
       is buffered by two inverters into st and by four into CLK (nmos
       2 um, pmos 4 um at the output), the register clock. An inverter
       drives two rppd of 0.5/20 um in series into node x, which carries an
       hv nmos capacitor of 5/8 um. Two inverters square x, and a NAND of st
       and the squared x (nmos and pmos 4 um) gives BN, low from each rising
       edge of STEP until x has fallen through the inverter threshold.
   * - gate_pair
     - 30.0 x 14.0
     - Q, RUN, BN, GN0, GP0, GN1, GP1, VIN, VSS
     - Gating and drivers of the two switches of one changeover pair (30
       devices, all L = 0.45 um). Side 1 takes Q and side 0 takes Q through
       an inverter. Each side has a complex gate with feedback that sets its
       state g = S AND RUN AND (BN OR g), an inverter for g (nmos 2 um, pmos
       4 um) and two output inverters (nmos 2 um, pmos 4 um), one for GN = g
       and one for GP = NOT g. The BN devices are 1 um, the other devices of
       the gate 2 um.
   * - reset_vin
     - 12.0 x 14.0
     - RESET, VIN, VSS
     - Latching power-on reset (9 devices). A diode-connected pmos of
       0.5/1 um pulls node sense up from VIN against an nmos of 0.3/10 um
       whose gate is RESET, and an nmos of 3/0.45 um with its gate on VSS
       adds a leakage pull-down so that the latch starts in reset. Three
       inverters follow (pmos 2 um, nmos 1 um at the output). When sense
       trips the first inverter, RESET falls and turns the long nmos off, so
       the cell then draws leakage only.
   * - vddl_monitor
     - 13.5 x 14.0
     - VDDL, VDDL_LOW, VIN, VSS
     - VDDL drives two gates only (7 devices). A pmos diode of 0.3/10 um and
       a pmos of 0.3/10 um whose gate is VDDL pull node detect up, and an
       nmos of 0.3/4 um whose gate is VDDL pulls it down. Two inverters
       follow, the first with a weak pmos of 0.3/3 um. VDDL_LOW is high
       while VDDL is missing.
   * - watchdog
     - 23.0 x 14.0
     - BN, TRIP, VIN, VSS
     - 10 devices. A pmos of 0.5/0.45 um whose gate is BN charges node c to
       VIN at every blanking pulse, and an nmos of 0.3/20 um mirrors a bias
       branch of one pmos and two nmos diodes (about 72 nA at tt) to
       discharge it. c carries an hv nmos capacitor of 1.4/2 um. An inverter
       gives TRIP, which turns the bias branch off and clamps c low through
       an nmos of 0.3/2 um once tripped.
   * - settle_timer
     - 23.0 x 14.0
     - START, SETTLED, VIN, VSS
     - 9 devices. While START is low a pmos holds node c at VIN, and two pmos
       of 0.3/20 um in series discharge it once START is high. c carries an
       hv nmos capacitor of 5/7.8 um. A pmos detector fires about a pmos
       threshold below VIN and drives SETTLED, which an nmos on the inverse
       of START pulls low at once when START falls.
   * - hold_logic
     - 20.0 x 14.0
     - RESET, VDDL_LOW, TRIP, SETTLED, DONE, START, RUN, COUNT_CLEAR,
       READY_RUN, VIN, VSS
     - 32 devices, nmos 1/0.45 um and pmos 2/0.4 um except the RUN driver
       (nmos 2 um, pmos 4 um). The logic is given in Hold leaves.
   * - ready_buffer
     - 6.5 x 14.0
     - READY_RUN, READY, VDDL, VIN, VSS
     - Two inverters on VDDL (4 devices, the second nmos 2 um and pmos 4 um)
       with their pmos in an nwell on VDDL, and the VDDL band of lshift.

The weak cross-coupled pmos let the pull-downs, driven by only VDDL, flip the
latch at 1.08 V with slow devices at 125 C. The shifter still switches at
0.95 V of VDDL with slow devices at -40 C.

Commands
--------

``meekap::lshift NAME ?-bits N? ?-dir DIR?`` places N lshift channels side by
side on shared rails (default 1) and draws a substrate ring 0.6 um around the
row, joined to the VSS rail at both ends. ``meekap::register_row NAME ?-bits
N? ?-dir DIR?`` does the same with N dffr_hv (default 8) and joins their CLK
and CLR pins, each on a Metal4 line fed from every flip-flop's pad by a Metal3
stub. A bad name, a count below one, an unknown option or a missing value is
refused as in ``meekap::switch``. ``meekap::control_strip NAME ?-dir DIR?``
builds the control strip described below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Ports
     - Note
   * - ls12to33
     - IN, OUT, OUTB, VDDL, VIN, VSS
     - ``meekap::lshift`` with one channel
   * - ls_control
     - IN[8:0], OUT[8:0], OUTB[8:0], VDDL, VIN, VSS
     - Channel 0 is STEP, channels 1 to 7 the selects A0, L1, H1, L2, H2,
       L3, H3 and channel 8 SOFT.
   * - select_reg
     - D[7:0], CLK, CLR, Q[7:0], VIN, VSS
     - D[i] takes OUT[i+1] of ls_control and CLK takes OUT[0].

Level shifter
-------------

benches/lshift.sp drives IN with 1 ns edges and loads OUT and OUTB with one
inv_hv input and 3 fF each. It measures the delays between the 50% crossings
of IN and of each output, and the current from VIN and from VDDL at the
operating point with IN held low and held high, the loads supplied apart. The
signoff rows bound every delay to 5 ns and every static current to 20 nA, so
that the nine channels take less than a fifth of the 2 uA of housekeeping
current in the efficiency budget. Worst over 30 mismatch samples, from
``signoff sim signoff/meekap.toml lshift`` on the extracted cell:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 18 18

   * - Corner
     - OUT rise (ns)
     - OUT fall (ns)
     - OUTB rise (ns)
     - OUTB fall (ns)
     - VIN, IN low / high (nA)
     - VDDL, IN low / high (nA)
   * - tt
     - 0.483
     - 1.720
     - 0.743
     - 1.323
     - 0.0014 / 0.0014
     - 0.00008 / 0.0003
   * - ss_hot
     - 0.696
     - 2.535
     - 1.095
     - 1.906
     - 0.109 / 0.112
     - 0.0066 / 0.060
   * - ff_cold
     - 0.325
     - 1.250
     - 0.536
     - 0.986
     - 0.0007 / 0.0007
     - 0.000004 / 0.000006

A rising OUT follows a pull-down flipping the latch and is fast. A falling
OUT waits for the weak latch pmos to pull the other node up and is the slow
edge. benches/hand/lshift_wave.sp prints the waveform of the same cell and
sources at tt with a largest step of 5 ps, and benches/hand/lshift_crossing.py
reads the four crossings from it. tests/test_lshift_hand.py holds the two
readings within 5%. They differ by 0.2 to 1.0% (OUT fall 1.701 ns from the
bench and 1.716 ns from the waveform), which is the cost of the bench's
simulation setting on this cell alone.

Crossings outside CI, nominal devices on the extracted cell, were run once by
hand on copies of benches/lshift.sp with the case's model library,
temperature and supplies written in. Those copies are not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - OUT rise (ns)
     - OUT fall (ns)
     - OUTB rise (ns)
     - OUTB fall (ns)
   * - ss, -40 C, VDDL 1.08 V, VIN 3.3 V
     - 0.614
     - 2.107
     - 1.185
     - 1.349
   * - ff, 125 C, VDDL 1.32 V, VIN 3.3 V
     - 0.370
     - 1.678
     - 0.548
     - 1.438
   * - ss, -40 C, VDDL 1.08 V, VIN 3.0 V
     - 0.606
     - 2.201
     - 1.168
     - 1.422
   * - ff, 125 C, VDDL 1.32 V, VIN 3.0 V
     - 0.363
     - 1.817
     - 0.547
     - 1.561

The shifter switched in every case. At ff and 125 C its static current is
1.34 nA from VIN and up to 0.52 nA from VDDL.

Flip-flop
---------

benches/hand/dffr_timing.sp and benches/hand/dffr_clear.sp characterise
dffr_hv alone with 0.5 ns edges and 10 fF on Q, nominal devices, extracted
cell. Setup and hold are found by bisection to 10 ps, between the 50%
crossings of D and CLK, and a negative value lets D change on the other side
of the edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (ps)
     - tt
     - ss_hot
     - ff_cold
   * - Clock to Q, Q rising / falling
     - 510 / 386
     - 684 / 510
     - 399 / 309
   * - Setup, D rising / falling
     - -44 / 45
     - -78 / 38
     - -23 / 45
   * - Hold, D rising / falling
     - 45 / -37
     - 79 / -30
     - 31 / -44
   * - CLR to Q
     - 128
     - 167
     - 100

With CLR high, Q stayed below 5 mV through three clock edges at every corner.

Setup and hold of the selects
-----------------------------

The selects are registered on the level-shifted STEP, so their setup and hold
times at the pins are set by the difference of the two level-shifter delays
and by the flip-flop's own setup and hold. benches/setup_hold.sp drives STEP
and one select through two lshift channels into dffr_hv with 0.5 ns edges. A
first STEP edge loads the old value, and the select moves to the new one at a
lead before the second edge. The register takes the new value exactly when
the lead exceeds one instant, so the setup time is that lead and the hold
time (the least lag after the edge for which the old value is kept) is its
negative. For a rising and a falling select the deck checks that a lead of
5 ns is taken and one of -5 ns is not, and then halves the span eleven times,
to 5 ps. Times are taken
between the starts of equal edges at the pins, which is also between their
50% crossings. The deck uses the simulation setting below and alters the
select source in place between trials, which spares a rebuild of the circuit
for each of the 26 transients. Worst over 30 mismatch samples on the
extracted cells, from ``signoff sim signoff/meekap.toml setup_hold``:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Setup, rising (ns)
     - Setup, falling (ns)
     - Hold, rising (ns)
     - Hold, falling (ns)
   * - tt
     - 0.029
     - 1.343
     - -0.005
     - -1.289
   * - ss_hot
     - 0.063
     - 2.026
     - -0.024
     - -1.948
   * - ff_cold
     - 0.020
     - 0.957
     - 0.000
     - -0.918

A falling select is late by the slow falling edge of the shifter, so it sets
the setup time, and a rising select sets the hold time. As a hand check at
tt, the falling setup is the OUT fall of the select channel less the OUT rise
of the STEP channel, both read from the 5 ps waveform, plus the flip-flop's
setup for a falling D: 1.716 - 0.476 + 0.045 = 1.285 ns, against 1.294 to
1.343 ns from the search over the 30 samples. The falling hold is the
negative of the same delay difference plus the flip-flop's hold,
-1.240 - 0.037 = -1.277 ns, against -1.289 to -1.338 ns.

The datasheet takes the worst of every corner and sample and adds about 1 ns
for host edges slower than 0.5 ns, VDDL ripple and the crossings outside CI:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Pin timing
     - Value
   * - Select setup time against STEP
     - 3.0 ns
   * - Select hold time against STEP
     - 1.0 ns

The host changes the selects on the falling edge of STEP, which leaves 25 ns
on each side of the rising edge at 20 MHz. The signoff rows select_setup_* and
select_hold_* hold every corner and sample of the search within these values.

The rows select_setup_hold_at_setup and select_setup_hold_at_hold take their
figures from the dead-time bench (Non-overlap and dead time), which drives all
nine inputs of the whole strip with the selects moved at the setup limit
before the first, third and fifth edges and at the hold limit after the
first and third, rising and falling. benches/deadtime.py reads a select that
crosses half of VDDL within 10 ns before an edge as moved at the setup limit
and one within 10 ns after it as moved at the hold limit. select_setup_ok is
1 when every step with a change at the setup limit ends with every gate on
the code of its edge and such changes include a rising and a falling select,
and select_hold_ok the same for the hold limit. These rows ran before on a
deck of their own with ls_control and select_reg (90 runs, 374 s of two
cores in the last CI run), which the dead-time run now covers with the
strip's own register and clock.

tests/test_setup_hold.py runs the search deck on stand-in cells (an ideal
shifter and a sampling flip-flop whose data path is longer than its clock
path by a set time, from XSPICE digital models) and checks that the search
finds that time within 0.25 ns and that it prints nothing where a bound does
not bracket the time. The stand-ins change state only at analog time
points, so the tests run the deck with a largest step of 0.1 ns. It also
checks that the dead-time deck drives the datasheet's limits.
tests/test_deadtime.py holds the setup and hold figures to written
waveforms: changes at the setup limit in both senses, a stuck gate at such a
step, changes at the hold limit that keep the old code, and a strip that
takes a late select.

Long run
--------

benches/control_run.sp runs ls_control into select_reg for 2 us with STEP
at 10 MHz, the case of the review's probe (Probe: timestep stops in the
control leaves), near the 3 to 25 us for which a converter bench holds the
control leaves. The selects
and SOFT change on the falling edge of STEP with 1 ns edges, each staying
one, two or three periods. 40 ns after each of the 20 rising edges, every bit
of the register must hold the level that its select had at the edge, and the
row control_long_run requires that at every corner. A simulation that stops
voids the run, and the deck also fails a run that ends before the last edge
it checks, so a stop in a run of this length fails CI. The row has no samples,
because 30 samples at three corners cost about 19 minutes of two cores.
tests/test_control_run.py runs the deck on the stand-in cells. A register
that follows passes. A data path 51.5 ns longer than the clock path fails and
one 49.5 ns longer passes, a clock path of 35.5 ns gives Q after the read and
fails while one of 33.5 ns passes, a run cut to 1 us fails, and a missing or
garbled cell prints no figure.

Simulation setting
------------------

Every bench that holds the extracted control leaves uses trapezoidal
integration, a largest step of 2 ns, the KLU solver and a charge tolerance
(``chgtol``) of 1e-16 C, except benches/deadtime.sp, which takes 1e-18 C
for the reason given with it. The settings are written in each deck.

ngspice's default charge tolerance of 1e-14 C is about the whole charge of a
small node of the extracted leaves (a few femtofarads at 3.3 V), so the
truncation error of such a node seldom shortens the step. A step could then cross a
latch edge whole, and the Newton iteration started far from the solution.
At some of the biases it visited, the PSP103 model of the kit returned NaN,
and ngspice, which limits no voltage step of these OSDI devices and keeps a
NaN once it is in the solution, stopped on a too small timestep. The node it
names is the first of the matrix, which is why the stop followed the order of
the netlist. With floating-point traps set, the first invalid operation in
the deck of ff_cold sample 3 (with the reordered stacks of the table below)
was inside psp103.osdi, the square root in the SRH term of its JUNCAP2
junction model taken of 1 - 1.0000000062, and with
the direct operating point skipped a logarithm of -643 at another iterate.
Both fell in the operating point, where ngspice's gmin stepping recovers. The
NaN that stops the transient was not caught this way, so that it comes from
the same code is inferred, not shown.

The attempts below ran the 2 us case of the long run (its sources, SOFT high
for four periods and low for two) on the extracted ls_control and select_reg
with sample headers of select_check (signoff's seeds), one thread per run,
on the samples that each result names or on all 90 where it gives a count.
Results marked (probe) come from Probe: timestep stops in the control leaves,
which ran its own sources on three samples.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Gear, largest step 0.1 ns (the earlier setting)
     - Ran in three samples, 72 to 86 s each (probe).
   * - trapezoidal, 1 ns
     - Stopped at tt sample 1 and ff_cold sample 3 (probe), and here at
       0.30 and 1.90 us in the same samples. Before each stop, stack nodes of
       dffr_hv that both of their devices had left reached 7.1 to 8.5 V or
       -2.5 V.
   * - ``klu``, ``method=gear maxord=2``, ``vntol=1e-5``, ``abstol=1e-11``,
       ``rshunt=1e12``, ``gmin=1e-10``, ``xmu=0.4``, 2 ns input edges,
       ``pre_layout=1``, the NQS model, all with 1 ns
     - A stop in at least one of three samples each (probe).
   * - The NAND and NOR stacks of dffr_hv reordered, so that the clear
       device sits next to the rail and no stack node floats while CLR is
       low (an edit of the extracted netlist), trapezoidal, 1 ns
     - Every node stayed within -0.51 and 3.56 V at tt 1 and ss_hot 7, but
       ff_cold sample 3 still stopped at 0.10 us, 1.8 ns after the first
       select edge. Not adopted.
   * - ls_control alone, trapezoidal, 1 ns
     - Ran at tt 1 and ff_cold 3 in 6 s, so the stops need select_reg.
   * - ``trtol=1``, trapezoidal, 1 ns
     - 90 of 90 ran, 31 to 44 s on average per corner. The level-shifter
       delays read 15 ps away from a run with a 10 ps step.
   * - ``chgtol=1e-16``, trapezoidal, 1 ns
     - 90 of 90 ran, 38 s on average.
   * - ``chgtol=1e-15``, KLU, 2 ns
     - 88 of 90 ran. ff_cold samples 24 and 25 stopped at 0.50 and 0.10 us.
   * - ``chgtol=1e-16``, KLU, 2 ns (adopted)
     - 90 of 90 ran, 23 to 33 s each. At tt 1, ss_hot 7 and ff_cold 3 every
       node stayed within -0.55 and 3.68 V, as with Gear and 0.1 ns.

The adopted setting was then compared, on the first five samples of each
corner, with the Gear 0.1 ns setting and with a tight run (trapezoidal,
``reltol=1e-5``, ``abstol=1e-14``, ``vntol=1e-7``, largest step 10 ps), using
``signoff sim ... --samples 5`` on copies of the project whose
benches/setup_hold.sp and benches/select_check.sp carried the other
settings. The setup and hold times are found to 4.9 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, largest difference over 15 runs (ps)
     - Adopted to Gear 0.1 ns
     - Adopted to tight
     - Gear 0.1 ns to tight
   * - Setup and hold times, rising and falling
     - 24.4
     - 4.9
     - 24.4
   * - clock_to_q_ns of select_check
     - 25.2
     - 5.5
     - 24.7

The adopted setting stays within one search step of the tight run, while
Gear with 0.1 ns differs from both by up to 24 ps, most at ss_hot for the
falling setup and at ff_cold for the clock to Q. The figures therefore do not
stay within 10 ps of the Gear 0.1 ns figures, because those are the less
accurate ones. Over all 90 runs the worst setup and hold times moved by at
most 20 ps (falling setup at ss_hot, 2.046 to 2.026 ns).

Simulation time
---------------

Every row above runs at three corners with 30 samples, 90 runs a bench, and
control_long_run runs once at each corner. Each bench was timed with
``signoff sim signoff/meekap.toml BENCH`` held to two cores with taskset, on
this machine while a .ci/run held two other cores. The earlier decks (Gear,
0.1 ns, a rebuild of the circuit for each search trial and static currents
read over 10 ps steps) were timed on a clean clone of the commit before the
change.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench
     - Earlier decks (s)
     - Now (s)
     - One run now (s of one core)
   * - benches/lshift.sp
     - 112
     - 29
     - 0.6
   * - benches/setup_hold.sp
     - 611
     - 401
     - 8.9
   * - benches/select_check.sp
     - 381
     - 459
     - 10.2
   * - benches/control_run.sp
     -
     - 64
     - 32
   * - All control-path rows
     - 1104
     - 953
     -

The control-path rows thus take 15 min 53 s of two cores, against 18 min 24 s
before, and against the 5 minutes that the CI budget of the plan gives them,
which is not met. The time of a run is set by the Newton iterations at the
edges, about 1.5 ms each for the 325 devices of select_check, and not by the
largest step. In 78 ns select_check makes 936 time points and 3,807
iterations with Gear and 0.1 ns, and 978 and 4,889 now (tt sample 1). A larger largest step helps only the benches with long
quiet spans (benches/lshift.sp, and the 2 us run at 12 to 17 s of one core
per simulated microsecond).

benches/select_check.sp is no longer run. Its two rows read the dead-time
run (Setup and hold of the selects), so the control-path rows now take the
times of the three other benches in the table, about 8 min 14 s of two
cores.

Control strip
-------------

``meekap::control_strip`` places the control leaves in three rows, each in
a substrate ring of its own. The bottom row holds the seven gate_pair cells
(A0, L1, H1, L2, H2, L3, H3 from the left), the middle row nog and the eight
dffr_hv of the register, and the top row the nine lshift channels, placed so
that each OUT pad of a select lies over the D pad that it feeds. Signals run
on Metal3 up and down from the Metal2 pads and on Metal4 across two routing
channels between the rows. The proc orders the tracks of a channel so that
a wire from below never meets one from above, and it refuses a layout in
which two wires of different nets would come closer than 0.3 um. VSS and
VIN run on two Metal3 straps left of the rings, fed to the rails of every
row by Metal2 jumpers. build.tcl builds the strip as control_strip, 216 by
69 um, which signoff checks with drc, lvs and pex like the other cells, and
xschem/control_strip.sch is its schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Function
   * - STEP, A0, L1, H1, L2, H2, L3, H3, SOFT
     - Host inputs at VDDL, through the level shifters
   * - CLR
     - Clears the register, active high, at VIN
   * - RUN
     - Active high at VIN. When low, every gate is held off
   * - GN_A0_LOW, GP_A0_HIGH
     - Gates of the A0 pair's nmos switch to VSS (on at A0 = 0) and pmos
       switch to VIN (on at A0 = 1)
   * - GN_x_B, GP_x_B, GN_x_T, GP_x_T
     - Gates of the transmission gates of pair x (L1 to H3) to the bottom
       plate (on at 0) and the top plate (on at 1)
   * - SOFTQ
     - Registered SOFT
   * - VDDL, VIN, VSS
     - Supplies

The register takes STEP through the four inverters of nog, so its clock
comes 0.3 to 0.5 ns after the level-shifted STEP on which benches/setup_hold.sp
clocks dffr_hv. The search figures of that bench are therefore those of the
shifters and the flip-flop alone, and on the strip the hold time at the pins
is longer and the setup time shorter by that delay. The datasheet's 3 ns
and 1 ns leave room for it, and the dead-time bench below holds the strip's
registered code with the selects at both limits.

The power-on reset, the VDDL monitor and the STEP watchdog are not built
yet. Until they are, CLR and RUN are inputs of the strip, and the benches
drive them.

Non-overlap and dead time
-------------------------

Each rising edge of STEP starts one blanking pulse for the whole macro. BN
falls three gate delays after STEP and rises again when the rppd and
capacitor node x of nog has fallen through the threshold of the inverter
that reads it. For each switch the gate pair keeps the state g = S AND RUN
AND (BN OR g), where S is the registered select for the switch that is on
at 1 and its inverse for the switch that is on at 0. A switch whose select
turns off opens at once, one that turns on waits for BN to rise, and one
that stays on holds itself through the pulse. The register clock lags BN by
one more gate delay than BN's own path, so BN is low before any register
output moves.

Every driver is one inverter of nmos 2 um and pmos 4 um. They were sized on
the schematic models (pre_layout=1), whose gate charge is about a fifth above
the extracted one. The largest 10 to 90% edges of the dead-time bench,
extracted, nominal devices, from ``signoff sim signoff/meekap.toml deadtime
--corner C --samples 0`` with the deck's earlier charge tolerance of 1e-16 C:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Gate, rising / falling (ns)
     - tt
     - ss_hot
     - ff_cold
   * - sw_n and sw_p gates
     - 0.334 / 0.269
     - 0.473 / 0.358
     - 0.255 / 0.222
   * - tg gates (GN, GP)
     - 0.337 / 0.276
     - 0.480 / 0.362
     - 0.261 / 0.223
   * - tg_40_80 gates (GN, GP)
     - 0.640 / 0.491
     - 0.906 / 0.647
     - 0.492 / 0.403

benches/deadtime.sp runs the extracted control_strip with the fourteen
switches as load, each as kit devices of its size with its channel on the
rail where its gate takes the most charge. After a clear, five rising edges
of STEP at 10 MHz load the codes 0000101, 1111010, 0010000, 1100000 and
0010000 (A0 L1 H1 L2 H2 L3 H3). The first is a load from the clear, the
second the last code of ratio 5 (from a code of ratio 3, which no sequence
plays but which raises H2 and H3), the third the change to ratio 4, and the
last two one code-4 frame. Every gate turns off and on at least once. The
selects change at the setup limit (3 ns) before the first, third and fifth
edge and at the hold limit (1 ns) after the first and third, so H2 and H3
are valid for the first edge only from 3 ns before to 1 ns after it.

benches/deadtime.py reads the waveforms of the 26 gates. At each edge it
takes the code that the host presented and, for every gate, its level at the
edge and at the next edge (or at the end of the run). A gate must sit within
10% of VIN of one of its levels at both instants. The gap of a step runs from
the last off-going gate reaching 10% of VIN from its off level to the first
on-going gate leaving it. A gate that stays off but leaves that band counts as
an on-going one. The figure dead_min_ns is the least gap over the steps,
dead_step the step where it occurs, and code_ok is 1 when every gate ends
every step on the level of the host's code. A missing or unreadable
waveform, a count of STEP edges other than five, a run that ends less than
40 ns after the last edge or a gate between its levels prints no figure and
fails the run. tests/test_deadtime.py holds the script to waveforms written
by the test: a known gap, a gap of 0 (which fails the row) and one 3 ps
above the limit, an overlap, unequal gaps in both orders, a glitch of a gate
that stays off, a gate left in its old state, and twelve broken inputs.

The rows dead_time (locked, at least 0.001 ns) and deadtime_code hold
every corner and sample. Figures of ``signoff sim signoff/meekap.toml
deadtime`` on the extracted strip, 30 samples at each corner, with the deck
as committed:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Least dead time (ns), over samples
     - 2.514
     - 1.714
     - 2.547
   * - Step of the least gap
     - 1
     - 1
     - 1
   * - Blanking pulse width (ns), least to greatest
     - 3.973 to 4.121
     - 3.778 to 3.900
     - 3.659 to 3.798
   * - Register clock after the shifted STEP (ns)
     - 0.413 to 0.424
     - 0.569 to 0.584
     - 0.321 to 0.329
   * - Charge from VIN per code-4 frame (pC)
     - 12.35 to 12.44
     - 11.88 to 11.95
     - 13.04 to 13.18

In every sample the least gap falls at step 1 or 2, where the most gates
change at once. The charge per frame is that of the whole strip with its
switch loads, which the efficiency row will count. At a 10 MHz step clock
12.4 pC per frame of two steps is 62 uA from VIN at tt. Of it about 2 pC
go to the gates of the six switches that cycle in the frame (the qgate rows
give 0.2 to 0.5 pC per on-off cycle and switch), and the rest for the drivers, the blanking line,
the register and the capacitor of nog. The efficiency budget of the plan
does not yet hold this figure.

As a hand check of the blanking width at tt, the two rppd of 0.5/20 um give
2 x 260 ohm x 20/0.506 plus their heads, about 20.8 kohm. The capacitor's
gate capacitance is 174 fF at 1.65 V (a small-signal run of the schematic
model), and the inverter that reads x and the wiring add about 15 fF, so R C
is about 3.97 ns. That inverter switches at 1.49 V (a DC sweep), so x takes
R C ln(3.3/1.49) = 3.16 ns to reach it, and four gate delays of about 0.15 ns
bring the estimate to 3.8 ns, against 4.06 to 4.08 ns over the five pulses
of ``signoff sim signoff/meekap.toml deadtime --corner tt --samples 0`` with
the deck as committed.

benches/hand/deadtime_crossing.py reads step 4 (0010000 to 1100000) a
second way, with the off-going and on-going gates listed by hand and a plain
first crossing of each threshold after the fourth edge of STEP.
tests/test_deadtime_hand.py runs the bench at tt on nominal devices and holds
the two readings within 5 ps, against gate edges of 0.2 to 0.9 ns that a
swapped edge or sense would add or take away.

Crossings outside CI were run once on nominal devices with ``signoff sim
signoff/meekap.toml deadtime --corner CASE --samples 0`` in a copy of the
project whose corner list held these cases, with the deck as committed but a
charge tolerance of 1e-16 C and a largest step of 2 ns. The copy is not
kept.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case
     - Least dead time (ns)
     - Step
     - Blanking width (ns)
   * - ss, -40 C, bcs passives, VIN 3.0 V, VDDL 1.08 V
     - 2.073
     - 2
     - 3.701 to 3.718
   * - ff, 125 C, bcs passives, VIN 3.0 V, VDDL 1.32 V
     - 2.250
     - 1
     - 3.938 to 3.962
   * - ff, -40 C, wcs passives, VIN 3.3 V, VDDL 1.32 V
     - 2.420
     - 5
     - 4.336 to 4.462
   * - ss, 125 C, wcs passives, VIN 3.3 V, VDDL 1.08 V
     - 2.421
     - 1
     - 4.467 to 4.475

Every crossing registered the right code at every step.

The deck uses the setting of the other control benches with a charge
tolerance of 1e-18 C instead of 1e-16 C. With 1e-16 C and a largest step of
2 ns, 8 of the 90 samples stopped on a NaN in the Newton solution (at tt and
ff_cold, each 4 to 5 ns after an edge of STEP, as BN rose), with a largest
step of 1 ns another 8 of 90, and with 1e-17 C and 2 ns one (ff_cold sample
22). With 1e-18 C and 2 ns all 90 ran. As in the long run, the stop is
path-sensitive, so the CI run of every sample is what shows the setting to
hold.

Hold leaves
-----------

Three conditions hold every switch open and pull READY low: the power-on
reset on VIN (reset_vin), the VDDL monitor (vddl_monitor) and the STEP
watchdog (watchdog), which BN retriggers at every rising edge of STEP.
hold_logic combines them with the settle timer (settle_timer) and a count of
three STEP edges from three dffr_hv in a shift chain whose first D is
SETTLED. With REQUEST = RESET OR VDDL_LOW OR TRIP:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Node
     - Logic
     - Use
   * - H (hold latch)
     - REQUEST OR (H AND NOT DONE)
     - set by any condition, cleared by the count
   * - RUN
     - NOT H
     - RUN input of every gate pair
   * - START
     - H AND NOT RESET
     - starts the settle timer once VIN is valid
   * - COUNT_CLEAR
     - REQUEST OR NOT SETTLED
     - the count starts at the end of the settle time
   * - READY_RUN
     - RUN OR (READY_RUN AND NOT SETTLED AND NOT RESET)
     - READY stays high until the settle time ends and is low from power-up

READY_RUN reaches the READY pin through ready_buffer, two inverters on VDDL,
so READY is low whenever READY_RUN is, including with VIN at 0 V, where every
node of the VIN domain sits at 0 V. In the strip RESET also drives the clear
of the select register.

These leaves are drawn and signed off as cells, and their thresholds and
times are rows of their own benches. They are not yet placed in the control
strip (see Hold in the control strip).

benches/supply_monitor.sp ramps VIN of one reset_vin from 0 to 3.3 V in
1 ms and of another in 1 us, each with 150 fF on RESET, and reads VIN where
RESET falls through half of VIN. It sweeps VDDL of vddl_monitor at full VIN
and reads VDDL where VDDL_LOW falls through half of VIN, and it takes the
supply currents at the operating point. benches/timers.sp gives the watchdog
ten blanking pulses 100 ns apart, a single pulse of 3.5 ns after it has
tripped, and reads both trip times from the end of the last pulse to TRIP
rising through half of VIN, and the time from the single pulse to TRIP
falling. It raises START of settle_timer twice and reads both settle times
between the 50% crossings, and it averages the supply currents over set
windows. Figures of ``signoff sim signoff/meekap.toml supply_monitor`` and
``signoff sim signoff/meekap.toml timers`` on the extracted cells, least to
greatest over 30 samples at each corner:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (row limits)
     - tt
     - ss_hot
     - ff_cold
   * - Reset threshold, 1 ms ramp (1.6 to 2.7 V)
     - 2.193 to 2.349 V
     - 2.154 to 2.311 V
     - 2.081 to 2.250 V
   * - Reset threshold, 1 us ramp (1.6 to 2.7 V)
     - 2.160 to 2.355 V
     - 2.129 to 2.326 V
     - 2.042 to 2.248 V
   * - VDDL monitor threshold (0.5 to 0.95 V)
     - 0.696 to 0.716 V
     - 0.649 to 0.669 V
     - 0.709 to 0.729 V
   * - Watchdog trip after ten pulses (0.3 to 0.9 us)
     - 0.485 to 0.528 us
     - 0.502 to 0.538 us
     - 0.419 to 0.461 us
   * - Watchdog trip after one pulse (0.3 to 0.9 us)
     - 0.595 to 0.636 us
     - 0.623 to 0.658 us
     - 0.520 to 0.561 us
   * - Watchdog clear (at most 15 ns)
     - 0.58 to 0.60 ns
     - 0.80 to 0.82 ns
     - 0.47 to 0.48 ns
   * - Settle time (150 to 500 ns)
     - 246 to 267 ns
     - 279 to 303 ns
     - 193 to 209 ns
   * - VIN current of reset_vin released (at most 100 nA)
     - 0.015 to 0.035 nA
     - 0.18 to 0.35 nA
     - 0.003 to 0.070 nA
   * - VIN current of vddl_monitor, VDDL up (at most 100 nA)
     - 26.7 to 28.5 nA
     - 35.3 to 37.2 nA
     - 22.4 to 24.2 nA
   * - VIN current of the watchdog, pulses at 10 MHz (at most 300 nA)
     - 141 to 146 nA
     - 130 to 135 nA
     - 170 to 178 nA
   * - VIN current of the watchdog, tripped (at most 20 nA)
     - 4.6 to 5.0 nA
     - 5.7 to 6.1 nA
     - 3.7 to 4.1 nA
   * - VIN current of settle_timer, timing (at most 300 nA)
     - 78 to 88 nA
     - 66 to 74 nA
     - 95 to 115 nA

The least trip time limit of 0.3 us is three periods of STEP. Its greatest
limit of 0.9 us bounds how long a capacitor of the chain drifts while STEP is
stopped. The trip after a single pulse is about 20% longer because the
watchdog's bias branch, off while tripped, starts again from zero. The
reset threshold must stay below 2.7 V so that a supply 10% low still
releases, and above 1.6 V so that the registers take their clear where the hv
gates are well past their thresholds. The VDDL monitor must hold below 0.5 V,
where the host's levels cannot switch a level shifter, and release below the
lowest valid VDDL of 1.08 V.

reset_vin latches once it has released and then draws only leakage, so it
does not assert RESET again when VIN sags. Its node sense then discharges
through leakage only, so RESET can stay low when VIN returns after a short
interruption to 0 V, and such a return was seen to leave RESET low. A
brown-out of VIN is outside what the pins table asks of the macro, and the
watchdog and the VDDL monitor do not cover it either. The leakage pull-down
that makes the latch start in reset is 3 um wide. In schematic runs a 2 um
device let the latch start released at ff_cold on a 1 us ramp, so its margin
is moderate, although every one of the 90 samples on both ramps started in
reset.

Hand checks at tt. The reset threshold is where the diode carries the long
nmos's current with sense at the switching point of the first inverter,
which is about 0.93 V at VIN 2.2 V. The long nmos then carries about 3.5 uA
(its gate at VIN, linear region), and the diode of 0.5/1 um needs about
1.27 V for that current, so VIN is about 0.93 + 1.27 = 2.20 V, against
2.25 V nominal from the bench. The trip time is C (VIN - Vsw) / I with about
13.4 fF of capacitor (2.8 um2 at 4.8 fF/um2) and 5 fF of inverter and
wiring, a switching point of 1.32 V and the 72 nA sink, which gives 18.5 fF x
1.98 V / 72 nA = 0.51 us against 0.509 us nominal after ten pulses. The
settle time is C x 0.7 V / I with about 179 fF and the series pmos pair
falling from 760 nA at 3.3 V to 300 nA at 2.6 V (about 480 nA on average),
which gives 261 ns against 256 ns nominal. The single-device figures
(threshold voltages, currents and the 4.8 fF/um2) come from single-device
runs of the schematic models at tt, and the 5 fF of wiring from the
extracted netlist.

Hold in the control strip
-------------------------

``meekap::control_strip`` has been drawn with these leaves placed in the
register row and READY's buffer in the shifter row, with drc, lvs, pex and
the ring check passing, but that strip is not part of this release. The
dead-time bench then needs initial conditions on the register outputs, the
hold latch, READY's run node and the watchdog capacitor, because the
operating point at full VIN has no unique solution, and one of its runs
takes about 21% longer (711 devices against 558). The dead-time Monte Carlo
already took 2,211 s of the 3,450 s of the last two-core CI run, so the
strip with the hold would take CI past 60 minutes before any of the hold's
own strip benches. Power-up and pause benches of that strip passed at ten
of twelve power-up cases, but stopped on a too small timestep (a NaN of the
PSP model) in the VDDL-first cases at ff_cold and at the watchdog's trip in
the pause bench, and a pause run took 6 to more than 15 minutes of one core.
The review of the CI budget that the plan asks for when the two-core sum
passes 60 minutes is in Design review.
