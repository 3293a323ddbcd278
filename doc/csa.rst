Charge-sensitive amplifier
==========================

The CSA integrates the detector charge on a MIM feedback capacitor. The input device ``MIN`` is an
NMOS whose drain is cascoded by ``MCN``, and the output is loaded by the PMOS cascode ``MCP`` over
its source ``MSC``. This cascode branch carries about a tenth of the input current. The second
branch source ``MSB`` feeds the rest of the input current straight into the input device's drain
(node ``n1``), which raises the input device's gm without lowering the output resistance. ``RF``
(a high-resistance poly resistor) sets the DC level of ``in`` and ``out`` and discharges ``CF`` slowly.
The reset switch ``MRS`` shorts ``CF``, and the half-width dummy ``MDU`` on the input side, driven
by ``rstb``, takes back the charge that the switch injects.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - inout
     - detector node
   * - ``out``
     - output
     - CSA output, rises by about Q/Cf for a charge Q drawn from ``in``
   * - ``vbp``
     - input
     - gate of both PMOS sources
   * - ``vcp``, ``vcn``
     - input
     - gates of the PMOS and NMOS cascodes
   * - ``rst``, ``rstb``
     - input
     - reset switch and dummy gates
   * - ``avdd``, ``avss``
     - supply
     - analog supply and ground

The bias voltages come from the bias block, which is not built yet. Until then they are ports of
``channel``.

Sizing
------

``kutsizer size`` takes every size from the gm/ID tables at the typical corner. The input device
is a whole number of fingers at the chosen gm/ID and length, for the chosen input current. Both
PMOS sources are whole numbers of unit fingers, and their counts are derived from the input
device's finger count, so a change of the input width carries through to its current. The unit
current is a fraction of ``ibias`` with a denominator of at most 4 (3/2 of 10 uA on SKY130, 3/4
on SG13G2), and the source gm/ID is moved slightly from its design value to give it. The cascodes
are sized for the cascode branch current, with the source-bulk voltage of their operating point.

The headroom is then judged at every corner with the typical currents held. The bias is taken to
hold ``n1`` and to hold ``n2`` at a fixed drop below ``avdd``, so the DC level of ``in`` and
``out`` is the input device's gate voltage at that corner, and the drain-source voltage of each of
the five devices follows from these node voltages. Each device's margin is that voltage above the
saturation estimate 2/(gm/ID) (at least 0.1 V), taken from the tables at the device's own bias.
A margin at or below zero stops the step with the device and the corner named. The output swing
runs from the DC level up to ``n2`` less the saturation estimate of ``MCP``.

The least ``CF`` is set by the largest charge of the specification (120 fC) over the output swing
at the worst corner, with a margin of 0.8. ``RF`` gives a fall time constant of 20 ns with
``CF``, using each kit's resistance per length and, on SG13G2, the resistance of the two contact heads. The
reset switch is sized so that its on-resistance times ``CF`` is a tenth of the reset pulse.

The design choices are in ``design/channel.toml``, and a kit can override them in a table of its
own. SG13G2 runs at 1.2 V, where the SKY130 choices leave only 23 mV of output swing at slow_hot.
Its input device is at least 0.25 um long, because the SG13G2 NMOS threshold falls with length, so it sits
at about 0.38 V instead of 0.5 V at 0.13 um. The sources and the PMOS cascode are biased at a
gm/ID of 9 and 16, nearer weak inversion than on SKY130.

The input current, the input gm/ID and length, the ``MCN`` length, ``CF`` (from 1 to 1.5 times its
least value) and the shaper's time constant are chosen by the noise search, which is described in
the noise sizing document. The reset width is not part of the search yet.

Sizes
-----

The values below were made by ``kutsizer size`` at commit 17ac687 on the tables built by
``kutsizer tables`` at commit f8f236e.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width (um)
     - SKY130 length (um)
     - SKY130 fingers
     - SG13G2 length (um)
     - SG13G2 fingers
   * - MIN
     - 4
     - 0.25
     - 81
     - 0.25
     - 94
   * - MCN
     - 4
     - 0.15
     - 2
     - 0.13
     - 3
   * - MCP
     - 4
     - 0.5
     - 8
     - 0.25
     - 12
   * - MSC
     - 4
     - 1
     - 3
     - 1
     - 9
   * - MSB
     - 4
     - 1
     - 27
     - 1
     - 84
   * - MRS
     - 4
     - 0.15
     - 5
     - 0.13
     - 4
   * - MDU
     - 2
     - 0.15
     - 5
     - 0.13
     - 4
   * - RF
     - 0.35 (SKY130), 0.5 (SG13G2)
     - 3.85
     - 2 segments
     - 7.6
     - 2 segments
   * - CF
     - square, side as length
     - 18.6
     - 1
     - 23.05
     - 1

``RF`` is ``res_xhigh_po_0p35`` on SKY130 and ``rhigh`` on SG13G2, and ``CF`` is ``cap_mim_m3_1``
and ``cap_cmim``.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - input current
     - 0.450 mA
     - 0.698 mA
   * - cascode branch current
     - 45.0 uA
     - 67.5 uA
   * - gm of the input device
     - 9.00 mS at gm/ID 20
     - 13.95 mS at gm/ID 20
   * - input gate capacitance
     - 0.55 pF
     - 0.76 pF
   * - CF
     - 703 fF
     - 801 fF
   * - RF
     - 28.4 kOhm
     - 25.0 kOhm
   * - reset switch on-resistance
     - 128 Ohm
     - 120 Ohm
   * - DC level of ``in`` and ``out``
     - 0.688 V
     - 0.361 V
   * - output swing at slow_hot
     - 0.320 V
     - 0.234 V

The headroom at slow_hot, in V above the saturation estimate, from the same run:

.. list-table::
   :header-rows: 1

   * - Kit
     - vdd
     - out dc
     - MIN
     - MCN
     - MCP
     - MSC
     - MSB
   * - SKY130
     - 1.62
     - 0.671
     - 0.135
     - 0.284
     - 0.320
     - 0.045
     - 0.994
   * - SG13G2
     - 1.08
     - 0.376
     - 0.087
     - 0.039
     - 0.234
     - 0.066
     - 0.624

The least margin over all corners is that of ``MSC`` at slow_hot on SKY130 (45 mV) and of ``MCN``
at tt on SG13G2 (31 mV).

The sizing report also gives, for every corner, the gate voltages ``vbp``, ``vcp`` and ``vcn``
that hold the typical currents. With those at slow_hot, an ngspice operating point of the
schematic netlist of the first-pass sizes (run by hand at commit 5dd40dc) put ``out`` at 0.750 V against 0.754 V
predicted on SKY130 and at 0.399 V against 0.399 V on SG13G2, and ``n2`` at 1.183 V against
1.187 V and at 0.756 V against 0.758 V. ``tests/test_sizing.py`` holds these node voltages, and
so the drain-source voltage behind every margin, within 35 mV of ngspice at slow_hot, and the DC
levels, the supply current, ``CF``, ``RF`` and the reset switch resistance at tt, on both kits.
The saturation estimate 2/(gm/ID) itself is not compared with the models.

The input device's gm is compared with ngspice on ``MIN`` alone, biased at the sized gate voltage
and ``n1`` at tt, from the drain current that a 1 V gate signal drives at 1 MHz. That deck, run by
hand on the first-pass sizes at commit 463055d, gave 8.15 mS against the sizing's 7.89 mS on SKY130 and 9.01 mS against
8.94 mS on SG13G2. The SKY130 gap of 3.3 % comes from the current, because at that gate voltage the
23 input fingers carry 0.509 mA, while the sources give 0.493 mA in whole units. The test allows 5 %.

Layout
------

The input device and its cascode sit in a p+ ring tied to ``avss`` inside an n-well ring tied to
``avdd``. The reset switch and its dummy have a p+ ring of their own, and the three PMOS devices
share one n-well with an n+ ring. A p+ tap beside ``RF`` ties the substrate under the feedback
parts to ``avss``. Each device brings its terminals to landings on route2 (met2 on SKY130,
Metal3 on SG13G2) on its top edge, and a channel above the row carries one route3 track per
net, packed by left edge. Each port's track runs on to an exit at the right edge of the cell,
where the port is labelled on route2. The primitives, the exits and the layer roles are described
in the layout primitives document.

CSA_LAYOUT_FIGURES

The exits cost a track row for every port, and lengthen the ``in`` and ``out`` tracks, which run
side by side to the right edge. The extracted capacitance between ``in`` and ``out`` of ``csa`` was
38.6 fF on SKY130 and 21.4 fF on SG13G2 in a ``signoff run`` at commit e69dc64, against a Cf of
620 fF and 694 fF at that commit. The layout of commit f8f236e, without exits and extracted the
same way, gave 34.7 fF and 12.0 fF.

The SG13G2 cell is the larger because its input device has 94 fingers and its second-branch
source 84 fingers at 1 um, for an input current of 0.70 mA against 0.45 mA on SKY130.
