Codes and frames
================

``meekap::exb`` turns a ratio K/2^N into the extended-binary codes that exb3
plays, the steady-state voltages of its flying capacitors, the share of the
output charge that each code must carry and a frame of steps that plays those
shares. The method is that of Switched Capacitors Converters, section
"Self-adjusting binary converters". The command needs no Magic and runs in
plain tclsh as well as inside Magic::

    lappend auto_path tcl
    package require meekap
    meekap::exb 3 3/8
    meekap::exb 3 3/8 -iload 200u -rloop 1.4k -fstep 10meg -cfly 100p -cout 200p

Command
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Argument
     - Meaning
   * - N
     - Number of flying capacitors, 1, 2 or 3.
   * - K/2^N
     - The ratio, with K from 1 to 2^N - 1 and the denominator written as 2^N
       (6/8, not 3/4).
   * - -vin V
     - Input voltage for the volt columns of the report (default 3.3).
   * - -quiet
     - Returns the result without printing the report.
   * - -iload, -rloop, -fstep, -cfly, -cout
     - Load current, loop resistance of a step (one value, or one for each
       code in the order of the report), step frequency, flying capacitance
       (one value, or one for each capacitor) and output capacitance. Given
       together, they add the loaded steady state. Values take SPICE suffixes
       (200u, 1.4k, 10meg).
   * - -tdead T
     - Time at the start of each step with every switch open (default 0). It
       must be shorter than one step.

A ratio outside 1 to 2^N - 1, an N other than 1 to 3, a garbled fraction
(3/x, 03/8, 3.0/8), a denominator other than 2^N, an unknown option, a
missing value and a load option given without the others are refused with a
Tcl error that names the offending argument.

Method
------

The codes are spawned from the binary code of K/2^N. Each digit 1 at a
position j > 0 is replaced by -1 while 2^-(j-1) is added with binary carry,
which keeps the value, and every new code spawns in turn until no new code
appears. A carry out of A0 leaves no code. The codes are listed in ascending
order of their digits, A0 first, so the binary code comes first. The count must
be at least n + 1, where n is the resolution of the ratio in lowest terms.
Capacitors that no code uses drop out of the unknowns.

Each code gives one row of the linear system A X = B (A0 VIN + sum of Aj Vj
= VOUT, divided by VIN). The ranks of A and of the augmented matrix are
computed by exact Gauss-Jordan elimination on integer fractions, and the
command fails unless both equal the number of unknowns. A capacitor that the
ratio does not use is held at its binary weight VIN/2^j, the voltage that
every ratio using it gives it.

The charge balance sets, for every used capacitor, the sum of Aj q over the
codes to zero and the sum of q to one, where q is a code's share of the output
charge. Where the balance leaves free parameters (K = 3 and 5 at N = 3) the
solution of least Euclidean norm is taken, and the report says so. A negative
share fails. The frame length is the least common denominator of the shares,
and at most eight steps. Every arrangement of the steps that starts with the
first code is searched, because rotations of a frame score alike. The frame
with the most direction changes of all capacitors wins, then the one with the
smallest charge swing, then the first in order. The report gives
each capacitor's direction changes against the most that its step counts
allow.

For every code the report gives the node voltages n0 to nN and the plate of
each parked capacitor: B while n + Vj stays at or below VIN, else T. The
command fails if a node or a floating plate would leave the range from VSS to
VIN. The select bits follow from the plates.

.. list-table::
   :header-rows: 1

   * - Digit or plate
     - Lj Hj
   * - +1 (discharging)
     - 0 1
   * - -1 (charging)
     - 1 0
   * - parked on B
     - 0 0
   * - parked on T
     - 1 1

The loaded steady state treats each step as a loop of resistance rloop from
n0 through the capacitors in the chain to VOUT, open for the first tdead of
the step. Each step is one matrix exponential of the linear circuit, and the
periodic solution of the frame gives the capacitor voltages and VOUT at the
start of step 0, the frame mean of V(VOUT) and the output resistance
(K/2^N VIN less the mean, over iload). The ripple is the peak-to-peak V(VOUT)
of the frame, sampled at the end of each dead time and 40 times in every
step.

Results for exb3
----------------

The table was printed by ``meekap::exb 3 K/8 -iload 200u -rloop 1400 -fstep
10meg -cfly 100p -cout 200p`` with VIN 3.3 V, a loop of seven 200 ohm switches.
Codes are numbered c1, c2 and so on in the order of the first column, and
shares are given in eighths of the output charge.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 24 10 10

   * - K
     - Codes
     - Shares
     - Frame
     - Mean V(VOUT) (V)
     - Rout (ohm)
   * - 1
     - {0 0 0 1} {0 0 1 -1} {0 1 -1 -1} {1 -1 -1 -1}
     - 4 2 1 1
     - c1 c2 c1 c3 c1 c2 c1 c4
     - 0.0910
     - 1608
   * - 2
     - {0 0 1 0} {0 1 -1 0} {1 -1 -1 0}
     - 4 2 2
     - c1 c2 c1 c3
     - 0.5165
     - 1542
   * - 3
     - {0 0 1 1} {0 1 -1 1} {0 1 0 -1} {1 -1 -1 1} {1 -1 0 -1}
     - 2 1 2 1 2 (least squares)
     - c1 c3 c4 c3 c1 c5 c2 c5
     - 0.8992
     - 1692
   * - 4
     - {0 1 0 0} {1 -1 0 0}
     - 4 4
     - c1 c2
     - 1.3583
     - 1458
   * - 5
     - {0 1 0 1} {0 1 1 -1} {1 -1 0 1} {1 -1 1 -1} {1 0 -1 -1}
     - 2 1 2 1 2 (least squares)
     - c1 c4 c1 c5 c3 c2 c3 c5
     - 1.7242
     - 1692
   * - 6
     - {0 1 1 0} {1 -1 1 0} {1 0 -1 0}
     - 2 2 4
     - c1 c3 c2 c3
     - 2.1665
     - 1542
   * - 7
     - {0 1 1 1} {1 -1 1 1} {1 0 -1 1} {1 0 0 -1}
     - 1 1 2 4
     - c1 c4 c3 c4 c2 c4 c3 c4
     - 2.5660
     - 1608

Every capacitor reaches the most direction changes that its step counts allow
at every ratio. Across K = 1 to 7 there are 26 codes, and every node and
floating plate of each lies between VSS and VIN.

The loaded steady state was compared with a second simulation, the
switch-resistor model ``benches/chain.sp`` driven by the generated frame
sources (``tests/test_exb_chain.py``, K = 1, 3, 4 and 7 at 20 and 200 uA).
Started from the computed state, the model returns to it within 58 uV after
each of three frames, and its frame mean of V(VOUT) agrees within 1 uV. Started
from 0 V it settles within 20 uV of the computed state, while the state
computed with rloop doubled lies 246 to 271 mV away. These figures are from the
run of that test file made when the model was written.

Dithering
---------

``meekap::exb::dither {3/8 4 4/8 1}`` gives the mean ratio of a host that plays
four frames of 3/8 and one of 4/8, here 2/5 (Switched Capacitors Converters,
slide 108).

Host sequencer
--------------

``views/exb3_seq.v`` is a synthesizable Verilog module that plays the frames
above on the host's 1.2 V logic. It is generated by ``tcl/generate.tcl`` from
``meekap::exb`` and must not be edited. ``make regenerate`` rewrites it, and
signoff holds the committed file equal to a fresh generation.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - step
     - input
     - Step clock, the host's copy of STEP
   * - rst_n
     - input
     - Asynchronous reset, active low. It sets ratio 1 and step 0 of its frame.
   * - ratio[2:0]
     - input
     - Ratio K of K/8. It is taken at the falling edge that starts a frame,
       so a frame is never cut. A ratio of 0 keeps the current ratio.
   * - a0, l1, h1, l2, h2, l3, h3
     - output
     - Selects of the current step, changed on the falling edge of step

The converter registers the selects on the rising edge of STEP, half a
period after they change. The module does not yet step one ratio at a time,
assert SOFT or follow READY.

``tests/cases/exb3_seq_tb.v`` checks the module in Icarus Verilog against the
frames that ``meekap::exb`` prints, for every ratio, with the reset state, a
ratio of 0 and a change of ratio in mid-frame.

Frame sources for benches
-------------------------

``benches/exb3_frames.inc`` holds the subcircuit ``exb3_frames`` that plays the
same frames as voltage sources, for the benches. It is generated together with
the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port or parameter
     - Function
   * - STEP
     - Pulse from 0 to vhigh, rising in the middle of each step
   * - A0 L1 H1 L2 H2 L3 H3
     - Selects, changing at the start of each step with an edge of tedge
   * - code
     - Ratio K, 1 to 7. Any other value stops ngspice with an error.
   * - fstep
     - Step frequency (default 10meg)
   * - vhigh
     - High level (default 1.2), set to {vddl} by the benches
   * - tedge
     - Edge time of every source (default 1n)
