Sizing
======

``meekap::size`` chooses the step clock of exb3 and the width of each of its
fourteen switches. It computes the equivalent resistance of every ratio from
the frames of ``meekap::exb`` and from the measured on-resistance of the
switch cells, and it widens switches until the output resistance at code 4
meets its target at the worst corner. It then bounds the code-3 ripple at the
corner where it is largest and raises the step clock where that is needed.
The command runs in plain tclsh and inside Magic::

    lappend auto_path tcl
    package require meekap
    meekap::size
    meekap::size::req 5/8 ss_hot

Command
-------

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Option
     - Default
     - Meaning
   * - -fstep F
     - 10meg
     - Step clock to start from. It is raised in steps of 2.5 MHz, up to the
       20 MHz of the STEP pin, while the ripple exceeds its bound.
   * - -cfly C, -cout C
     - 100p, 200p
     - Flying and output capacitance.
   * - -vin V
     - 3.3
     - Input voltage. Every node must stay within the switch table's 0 to
       3.3 V.
   * - -tdead T
     - 1n
     - Dead time at the start of every step. It must be shorter than a step.
   * - -iload I, -ilight I
     - 200u, 20u
     - Load of the efficiency and ripple figures, and load of the ratio
       error.
   * - -rstrap R
     - 15
     - Strap resistance allowed for each closed switch.
   * - -target R
     - 1200
     - Output resistance at code 4 that the widths must meet at the worst
       corner.
   * - -ripple V
     - 80m
     - Bound of the code-3 ripple at the corner where it is largest.
   * - -ihouse I
     - 2u
     - Current from VIN of the level shifters, registers and non-overlap
       generator in the efficiency figure. The default of 2 uA is their
       static current only. At the step clock the control path draws far
       more: the control strip with its switch gates takes 11.88 to
       13.18 pC from VIN per code-4 frame (Control path, Non-overlap and
       dead time), 59 to 66 uA at a 10 MHz step clock.
   * - -quiet
     -
     - Returns the result without printing the report.

A value of zero or below (or below zero for -rstrap, -tdead and -ihouse), a
dead time of a whole step, a step clock above 20 MHz, an unknown option and a
missing value are refused. ``meekap::size::req K/8 CORNER`` gives the
equivalent resistance of one ratio with the switches of the committed size
table, and refuses a ratio outside 1/8 to 7/8 and a corner that the switch
table does not hold. ``meekap::size::cell -f F -c C -r1 R1 -r2 R2 ?-duty D?
?-tdead T?`` gives the equivalent resistance of the two-phase 1:1 cell.

Method
------

Each step of a frame closes seven switches in series: one switch of the rail
pair and two switches of each flying capacitor, whether the capacitor is in
the chain or parked. The step therefore has one loop, whose resistance is the
sum of those seven switches and their strap allowances, and whose capacitance
is the series value of the capacitors in the chain. The loop moves the step's
share of the frame's output charge, which follows from the charge weights
and the frame of ``meekap::exb``. A step that moves a charge q loses q^2/(2C)
coth(b/2), where b is the step less the dead time over R C of the loop
(Switched Capacitors Converters, slides 28 to 45). The equivalent resistance
is the sum of these losses over the frame divided by the frame period and the
square of the output current. A step without a capacitor in its loop would
lose R q^2 over its time. No exb3 code has such a step.

Each closed switch is looked up at the node voltage that it meets in the code,
because a transmission gate is weakest near 2.3 V. The values come from the
switch table, and a switch of s times the reference width has 1/s of the
reference on-resistance and s times its gate charge.

Every coth term covers the whole loop of its step, so each resistance is
counted once. Read with each capacitor's own two switches in its coth term
and the rail and parked switches added as conduction loss, the rule gives the
full charge-transfer loss of the loop to C1 alone and then adds the other
switches again. At code 4 and ss_hot that reading gives 1218 ohm against
1074 ohm from the chain model, 13% high, while the loop per step gives
1101 ohm (tests/test_size.py, test_split_reading_counts_the_loop_twice).

The widths grow by groups, by half the reference width at a
time, up to three times it:

.. list-table::
   :header-rows: 1

   * - Group
     - Switches
   * - rail
     - a0_low, a0_high
   * - c1
     - l1_b, l1_t, h1_b, h1_t
   * - parked
     - l2_b, h2_b, l3_b, h3_b, closed through both code-4 steps

While code 4 misses the target at its worst corner, the group that lowers it
most without adding gate charge per frame is widened. Once no such group is
left, the group with the greatest reduction per added gate charge is taken.
The parked group costs no gate charge at code 4, so it is widened first. The
ripple is then taken from the loaded steady state of ``meekap::exb``, with
the loop resistance of every code and without the strap allowance, because
less resistance gives more ripple. VOUT is sampled 40 times in every step.

The efficiency at code 4 takes the output power at VIN/2 less the drop on
Req, over VIN times the sum of half the load current, the gate charge per
frame times the frame rate and the housekeeping current. A select that changes
t times in a frame takes both switches of its pair through t/2 on-off cycles.
The drivers add a third of the gate charge, the share of a chain tapered by
four. The gate charge comes from the schematic netlists, which the kit's
pre-layout models give about a fifth more than the extracted cells.

Switch table
------------

tcl/switch_table.tcl runs benches/switch_table.sp on the schematic netlists
of sw_n, sw_p and tg at every corner of the limits file and writes
tcl/meekap/switch_table.tcl. The deck holds 10 mV across each switch in both
directions and sweeps its node from 0 to 3.3 V in 34 points. Only the current
that reverses with the 10 mV is counted, because the junction leakage of an
off switch keeps its sign. The gate charge is measured as in
benches/qgate.sp. The values below are from that table.

.. list-table::
   :header-rows: 1

   * - Corner
     - tg at 1.65 V (ohm)
     - tg worst (ohm)
     - sw_n at 0 V (ohm)
     - sw_p at 3.3 V (ohm)
     - Gate charge sw_n, sw_p, tg (pC)
   * - tt
     - 133.9
     - 192.0 at 2.3 V
     - 70.6
     - 115.4
     - 0.137, 0.232, 0.285
   * - ss_hot
     - 207.0
     - 267.3 at 2.3 V
     - 102.6
     - 181.4
     - 0.131, 0.224, 0.277
   * - ff_cold
     - 90.8
     - 138.7 at 2.3 V
     - 52.2
     - 81.5
     - 0.144, 0.243, 0.296

tests/test_switch_table.py compares the tt values with the channel
conductance of plain devices at an operating point, and in its run the two
agreed within 0.2%.

Chosen sizes
------------

The figures below were printed by ``meekap::size`` at its defaults, the run
that ``make generated`` makes to write tcl/meekap/exb3_sizes.tcl, except the
expected efficiency, whose runs are named below its table.

The step clock is 10 MHz. The parked group was widened twice, to twice the
reference width, and the rest kept the reference widths.

.. list-table::
   :header-rows: 1

   * - Switches
     - Cell
     - Widths (um)
   * - a0_low
     - sw_n
     - 20
   * - a0_high
     - sw_p
     - 40
   * - l1_b, l1_t, h1_b, h1_t, l2_t, h2_t, l3_t, h3_t
     - tg
     - 20 and 40
   * - l2_b, h2_b, l3_b, h3_b
     - tg_40_80
     - 40 and 80

.. list-table:: Equivalent resistance (ohm)
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ff_cold
   * - 1
     - 986
     - 1126
     - 929
   * - 2
     - 906
     - 1097
     - 824
   * - 3
     - 1239
     - 1438
     - 1165
   * - 4
     - 815
     - 1101
     - 669
   * - 5
     - 1312
     - 1577
     - 1200
   * - 6
     - 1072
     - 1373
     - 925
   * - 7
     - 1196
     - 1527
     - 1047

.. list-table:: Expected figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Ratio error at 20 uA, worst code (mV)
     - 26.2 (code 5)
     - 31.5 (code 5)
     - 24.0 (code 5)
   * - Efficiency, code 4, 200 uA (%)
     - 55.6
     - 54.2
     - 55.4
   * - Ripple, code 3, 200 uA (mV)
     - 45.0
     - 34.5
     - 53.3

The efficiency counts the current that the control path draws at the step
clock. Each corner's figure is from a run of its own,
``meekap::size -ihouse 52.1u`` at tt, ``-ihouse 50.0u`` at ss_hot and
``-ihouse 55.4u`` at ff_cold, and -ihouse changes no other figure of the
report. Each current is the greatest charge from VIN per code-4 frame of
the control strip with its switch gates (12.44, 11.95 and 13.18 pC, Control
path, Non-overlap and dead time), less the gate charge and drivers that the
sizing counts apart, times the frame rate of 5 MHz. The gate charge and
drivers are 2.01, 1.95 and 2.10 pC per frame: ``meekap::size::FrameCharge``
of code 4 with the chosen sizes, run in tclsh, and a third more for the
drivers. At ss_hot the estimate is below the 55% of the efficiency row.

The output resistance at code 4 is 1101 ohm at ss_hot, under the target of
1200 ohm and the row's 1500 ohm. The ripple is largest at ff_cold, 53.3 mV
against the bound of 80 mV, so the step clock stays at 10 MHz. These are
estimates for the sizing. The rows are judged by the converter's benches on
the extracted macro.

The size table tcl/meekap/exb3_sizes.tcl is generated and committed, and
signoff compares it with a fresh generation. build.tcl builds its cells with
``meekap::exb3_switches``, and xschem/tg_40_80.sch gives the new cell literal
sizes, which tests/test_size.py holds equal to the table.

The 1:1 cell
------------

benches/one_to_one.sp charges a capacitor from VIN through R1 for the duty D
of each cycle and discharges it into VOUT = VIN - 0.1 V through R2 for the
rest. Its equivalent resistance is 0.1 V over the mean output current once
the last two cycles agree within 0.1%. tests/test_one_to_one.py runs it at
10 MHz and 100 pF with R1 = R2 = R = 1/(2 f b C) and compares it with
``meekap::size::cell`` within 5%. In its run the largest difference was
0.004%.

.. list-table::
   :header-rows: 1

   * - b
     - D = 0.5 (ohm)
     - D = 0.3 (ohm)
     - D = 0.8 (ohm)
   * - 0.1
     - 20016.7
     - 23826.2
     - 31267.7
   * - 0.3
     - 6716.6
     - 7986.5
     - 10466.1
   * - 1
     - 2164.0
     - 2543.7
     - 3286.2
   * - 3
     - 1104.8
     - 1213.3
     - 1439.3
   * - 10
     - 1000.1
     - 1002.5
     - 1018.7

The values are the simulated ones. At b = 10 they lie within 1.9% of 1/(f C)
= 1000 ohm, and at b = 0.1 within 0.1% of R/(D(1-D)). The same test shows
that R1 10% off the nominal value misses the 5% bar.

The chain model
---------------

benches/chain_sized.sp is a switch-resistor model of the whole chain. Each
switch is a switch element in series with a resistance that follows its node
voltage, written for one corner by ``meekap::size::curves`` from the switch
table, the committed widths and the strap allowance. The frame sources play
the frames of ``meekap::exb``, and each select change leaves both switches of
its pair open for 1 ns. The run starts from the loaded steady state of
``meekap::exb`` and must repeat within 50 uV in the frame mean of V(VOUT) and
in every capacitor voltage over its last two frames. The output resistance is
the difference of the frame means at 50 and 200 uA over 150 uA.

tests/test_size.py requires ``meekap::size`` within 10% of the chain model.
The figures below are from its run.

.. list-table::
   :header-rows: 1

   * - Code and corner
     - Chain model (ohm)
     - meekap::size (ohm)
     - Difference
   * - 3 tt
     - 1193
     - 1239
     - +3.8%
   * - 3 ss_hot
     - 1385
     - 1438
     - +3.8%
   * - 3 ff_cold
     - 1108
     - 1165
     - +5.2%
   * - 4 tt
     - 795
     - 815
     - +2.5%
   * - 4 ss_hot
     - 1074
     - 1101
     - +2.5%
   * - 4 ff_cold
     - 651
     - 669
     - +2.8%
   * - 1 ss_hot
     - 1092
     - 1126
     - +3.1%
   * - 2 ss_hot
     - 1060
     - 1097
     - +3.5%
   * - 5 ss_hot
     - 1554
     - 1577
     - +1.4%
   * - 6 ss_hot
     - 1413
     - 1373
     - -2.9%
   * - 7 ss_hot
     - 1580
     - 1527
     - -3.3%

The chain model gives 49.2 mV of code-3 ripple at ff_cold against 53.3 mV
from ``meekap::size``, and the test allows 20%. Against the linear loop model
of ``meekap::exb`` with the same loop resistances, the sum of coth terms
stays within 4.4% at every code and corner, and the ratio error at codes 3
and 5 within 5%.
