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
refused as in ``meekap::switch``.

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
of IN and of each output, and the mean current from VIN and from VDDL over
8 ns with IN held low and held high, the loads supplied apart. The signoff
rows bound every delay to 5 ns and every static current to 20 nA, so that the
nine channels take less than a fifth of the 2 uA of housekeeping current in
the efficiency budget. Worst over 30 mismatch samples, from ``signoff sim
signoff/meekap.toml lshift --samples 30`` on the extracted cell:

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
     - 0.489
     - 1.735
     - 0.749
     - 1.330
     - 0.0014 / 0.0014
     - 0.00008 / 0.0003
   * - ss_hot
     - 0.702
     - 2.551
     - 1.101
     - 1.917
     - 0.109 / 0.112
     - 0.0066 / 0.060
   * - ff_cold
     - 0.325
     - 1.258
     - 0.540
     - 0.995
     - 0.0007 / 0.0007
     - 0.000004 / 0.000006

A rising OUT follows a pull-down flipping the latch and is fast. A falling
OUT waits for the weak latch pmos to pull the other node up and is the slow
edge. benches/hand/lshift_wave.sp prints the waveform of the same run at tt,
and benches/hand/lshift_crossing.py reads the four crossings from it. The two
readings agree within 0.1 ps (OUT fall 1.7163 ns in both), and
tests/test_lshift_hand.py holds them within 5%.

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
50% crossings. The deck integrates with Gear's method and a largest step of 0.1 ns, because
with trapezoidal integration or a longer step a few samples in a hundred
stopped on a too small timestep while a latch flipped. Worst over 30 mismatch
samples on the extracted cells, from ``signoff sim signoff/meekap.toml
setup_hold --corner C --samples 30``:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Setup, rising (ns)
     - Setup, falling (ns)
     - Hold, rising (ns)
     - Hold, falling (ns)
   * - tt
     - 0.020
     - 1.357
     - 0.000
     - -1.304
   * - ss_hot
     - 0.068
     - 2.046
     - -0.029
     - -1.968
   * - ff_cold
     - 0.024
     - 0.957
     - -0.005
     - -0.918

A falling select is late by the slow falling edge of the shifter, so it sets
the setup time, and a rising select sets the hold time. As a hand check at
tt, the falling setup is the OUT fall of the select channel less the OUT rise
of the STEP channel plus the flip-flop's setup for a falling D:
1.716 - 0.476 + 0.045 = 1.285 ns, against 1.309 to 1.357 ns from the search
over the 30 samples. The falling hold is the negative of the same delay
difference plus the flip-flop's hold, -1.240 - 0.037 = -1.277 ns, against
-1.304 to -1.353 ns.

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

benches/select_check.sp drives all nine inputs through ls_control into
select_reg. STEP rises every 12 ns. The selects move from a code A to its
complement at the setup limit before one edge, back at the hold limit after
the next, and the same again in the other direction, so every bit meets both
limits rising and falling. The rows select_setup_hold_at_setup and
select_setup_hold_at_hold require the right code after every such edge, at
every corner and sample.

tests/test_setup_hold.py runs both decks on stand-in cells (an ideal shifter
and a sampling flip-flop whose data path is longer than its clock path by a
set time) and checks that the search finds that time within 0.25 ns, that it
prints nothing where a bound does not bracket the time, and that the check
bench fails with a limit 0.3 ns short of the stand-in's.

Simulation time
---------------

Every row above runs at three corners with 30 samples, 90 runs a bench. One
run on one core takes about 2.3 s for benches/lshift.sp, 19 s for
benches/setup_hold.sp (26 transients of 36 ns) and 16 s for
benches/select_check.sp (one transient of 78 ns over 325 devices). On a clean
clone whose .ci/run was held to two cores with taskset, the whole spec group
of signoff took 1454 s, almost all of it in these three benches, and .ci/run
took 28 min 43 s.
